* pad charge: driver off, pad at {v_bias} V
alter @rfix[resistance] = 1e-5
alter vpad dc = {v_bias}
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter {enable} dc = {enable_level}
alter {data} dc = 0
ac lin 1 {frequency} {frequency}
wrdata {file} {currents}
rusage all
