//! IBIS reader
