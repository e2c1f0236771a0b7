* dense pad charge, strong_fast tt, 48ths of Vcc (run here after the main job: ngspice -b dense.sp, then python3 integrate.py; the .lib line names this machine's PDK_ROOT, /opt/pdk)
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include "../../../build/netlist/sky130_fd_io__top_gpiov2.spice"
.options rshunt=1e12 trtol=1

* pad fixture, rfix is 10 uohm while the pad is swept and R_fixture on edges
rfix pad fixture 1e-5
vpad fixture ramp dc 0 ac 1
vramp ramp 0 dc 0 pwl(0 0 1 0)

* device under test
xdut n_amuxbus_a n_amuxbus_b n_analog_en n_analog_pol n_analog_sel n_dm_2 n_dm_1 n_dm_0 n_enable_h n_enable_inp_h n_enable_vdda_h n_enable_vddio n_enable_vswitch_h n_hld_h_n n_hld_ovr n_ib_mode_sel n_in n_in_h n_inp_dis n_oe_n n_out pad n_pad_a_esd_0_h n_pad_a_esd_1_h n_pad_a_noesd_h n_slow n_tie_hi_esd n_tie_lo_esd n_vccd n_vcchib n_vdda n_vddio n_vddio_q n_vssa n_vssd n_vssio n_vssio_q n_vswitch n_vtrip_sel sky130_fd_io__top_gpiov2

* board rails and pin levels
vanalog_en n_analog_en 0 dc 0.0000000000e0
vanalog_pol n_analog_pol 0 dc 0.0000000000e0
vanalog_sel n_analog_sel 0 dc 0.0000000000e0
vdm_2 n_dm_2 0 dc 1.8000000000e0
vdm_1 n_dm_1 0 dc 1.8000000000e0
vdm_0 n_dm_0 0 dc 0.0000000000e0
venable_h n_enable_h 0 dc 3.3000000000e0
venable_inp_h n_enable_inp_h 0 dc 3.3000000000e0
venable_vdda_h n_enable_vdda_h 0 dc 3.3000000000e0
venable_vddio n_enable_vddio 0 dc 1.8000000000e0
venable_vswitch_h n_enable_vswitch_h 0 dc 0.0000000000e0
vhld_h_n n_hld_h_n 0 dc 3.3000000000e0
vhld_ovr n_hld_ovr 0 dc 0.0000000000e0
vib_mode_sel n_ib_mode_sel 0 dc 0.0000000000e0
vinp_dis n_inp_dis 0 dc 0.0000000000e0
voe_n n_oe_n 0 dc 0.0000000000e0
vout n_out 0 dc 0.0000000000e0 pulse(0.0000000000e0 0.0000000000e0 0 1n 1n 1 2)
vslow n_slow 0 dc 0.0000000000e0
vvccd n_vccd 0 dc 1.8000000000e0
vvcchib n_vcchib 0 dc 1.8000000000e0
vvdda n_vdda 0 dc 3.3000000000e0
vvddio n_vddio 0 dc 3.3000000000e0
vvddio_q n_vddio_q 0 dc 3.3000000000e0
vvssa n_vssa 0 dc 0.0000000000e0
vvssd n_vssd 0 dc 0.0000000000e0
vvssio n_vssio 0 dc 0.0000000000e0
vvssio_q n_vssio_q 0 dc 0.0000000000e0
vvswitch n_vswitch 0 dc 3.3000000000e0
vvtrip_sel n_vtrip_sel 0 dc 0.0000000000e0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source .spiceinit
alter @rfix[resistance] = 1e-5
alter vpad dc = 0.0000000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_00.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 6.8750000000e-02
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_01.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.3750000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_02.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.0625000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_03.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.7500000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_04.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 3.4375000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_05.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 4.1250000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_06.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 4.8125000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_07.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 5.5000000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_08.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 6.1875000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_09.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 6.8750000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_10.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 7.5625000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_11.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 8.2500000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_12.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 8.9375000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_13.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 9.6250000000e-01
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_14.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.0312500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_15.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.1000000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_16.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.1687500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_17.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.2375000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_18.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.3062500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_19.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.3750000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_20.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.4437500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_21.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.5125000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_22.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.5812500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_23.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.6500000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_24.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.7187500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_25.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.7875000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_26.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.8562500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_27.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.9250000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_28.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 1.9937500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_29.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.0625000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_30.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.1312500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_31.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.2000000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_32.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.2687500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_33.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.3375000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_34.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.4062500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_35.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.4750000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_36.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.5437500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_37.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.6125000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_38.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.6812500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_39.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.7500000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_40.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.8187500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_41.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.8875000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_42.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 2.9562500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_43.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 3.0250000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_44.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 3.0937500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_45.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 3.1625000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_46.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 3.2312500000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_47.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
alter @rfix[resistance] = 1e-5
alter vpad dc = 3.3000000000e+00
alter vramp dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
alter voe_n dc = 1.8
alter vout dc = 0
ac lin 1 1e7 1e7
wrdata ac_48.txt i(vpad) i(vvddio) i(vvddio_q) i(vvdda) i(vvswitch)
.endc
.end
