* efferent-drive playback round trip: {label}
.include "{playback}"

* board rails
vdd vddio 0 dc {vcc}
vss vssio 0 dc 0

* buffer on its fixture
xbuffer pad vddio vssio in {model}_buffer column={column} t_rise={t_rise} t_fall={t_fall}
rfix pad fixture {r_fixture}
vfix fixture 0 dc {v_fixture}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 1p {stop} 0 {max_step}
wrdata {file} v(pad) i(vdd)
rusage all
.endc
.end
