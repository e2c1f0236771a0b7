//! Playback subcircuit
