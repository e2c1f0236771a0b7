* appendwrite across a rerun in the same folder
v1 a 0 dc 0
r1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
set appendwrite
dc v1 -1.5 -0.25 0.01
wrdata sweep.txt v(a)
dc v1 3.55 4.8 0.01
wrdata sweep.txt v(a)
op
wrdata later_op.txt v(a)
.endc
.end
