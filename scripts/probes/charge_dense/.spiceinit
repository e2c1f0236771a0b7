*ng_script
set ngbehavior=hsa
set ng_nomodcheck
