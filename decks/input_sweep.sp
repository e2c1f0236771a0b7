* input buffer: pad swept from {start} to {stop} V with the driver off
alter @rfix[resistance] = 1e-5
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter {enable} dc = {enable_level}
dc vpad {start} {stop} {step}
wrdata {file} v(pad) v({input})
rusage all
