* dc endpoints of the planned runs, exact stop values
v1 a 0 dc 0
r1 a 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
dc v1 -1.5 -0.25 0.01
let n = length(v(a))
echo "window below rail: points $&n first $&v(a)[0] last $&v(a)[$&n - 1]"
wrdata appended.txt v(a)
dc v1 3.55 4.8 0.01
let n = length(v(a))
echo "tt window above rail: points $&n first $&v(a)[0] last $&v(a)[$&n - 1]"
wrdata appended.txt v(a)
dc v1 3.22 4.47 0.01
let n = length(v(a))
echo "ss window above rail: points $&n (126 planned) last $&v(a)[$&n - 1]"
dc v1 3.88 5.13 0.01
let n = length(v(a))
echo "ff window above rail: points $&n (126 planned) last $&v(a)[$&n - 1]"
dc v1 -0.22 3.85 0.11
let n = length(v(a))
echo "ff coarse middle: points $&n (38 planned) last $&v(a)[$&n - 1]"
dc v1 5.17 7.26 0.11
let n = length(v(a))
echo "ff coarse above: points $&n (20 planned) last $&v(a)[$&n - 1]"
dc v1 -2.97 -1.53 0.09
let n = length(v(a))
echo "ss coarse below: points $&n (17 planned) last $&v(a)[$&n - 1]"
dc v1 4.5 5.94 0.09
let n = length(v(a))
echo "ss coarse above: points $&n (17 planned) last $&v(a)[$&n - 1]"
dc v1 -0.18 3.15 0.09
let n = length(v(a))
echo "ss coarse middle: points $&n (38 planned) last $&v(a)[$&n - 1]"
dc v1 -3.3 -1.6 0.1
let n = length(v(a))
echo "tt coarse below: points $&n (18 planned) last $&v(a)[$&n - 1]"
dc v1 4.9 6.6 0.1
let n = length(v(a))
echo "tt coarse above: points $&n (18 planned) last $&v(a)[$&n - 1]"
dc v1 -0.2 3.5 0.1
let n = length(v(a))
echo "tt coarse middle: points $&n (38 planned) last $&v(a)[$&n - 1]"
.endc
.end
