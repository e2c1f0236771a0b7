* {label} sweep
alter @rfix[resistance] = 1e-5
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter {data} dc = {data_level}
alter @{data}[pulse] = [ {data_level} {data_level} 0 1n 1n 1 2 ]
alter {enable} dc = {enable_level}
{dc}
alter {data} dc = 0
alter @{data}[pulse] = [ 0 0 0 1n 1n 1 2 ]
rusage all
