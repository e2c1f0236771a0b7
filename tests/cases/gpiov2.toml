# sky130 general-purpose pad, characterised for IBIS

cell = "sky130_fd_io__top_gpiov2"
kit = "sky130A"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
package = "package.toml"

# Configurations the main job characterises, and the fixed sample that CI runs
characterise = ["strong_fast", "strong_slow", "weak_pullup", "open_drain_low", "input_only"]
ci_sample = ["strong_fast", "weak_pullup", "open_drain_low", "input_only"]

# With OE_N high the drive-mode and slew pins leave the pad's static current, C_comp, pad charge
# and input thresholds unchanged, so these run once per corner with this configuration's pins
driver_off = "input_only"

# Pin roles. VDDIO and ground are board rails made of several cell pins.
[pins]
pad = "PAD"
vddio = ["VDDIO", "VDDIO_Q", "VDDA", "VSWITCH"]
vssio = ["VSSIO", "VSSIO_Q", "VSSD", "VSSA"]
core = ["VCCD", "VCCHIB"]
at_vddio = ["ENABLE_H", "HLD_H_N", "ENABLE_INP_H", "ENABLE_VDDA_H"]
at_vccd = ["ENABLE_VDDIO"]
low = ["ENABLE_VSWITCH_H", "HLD_OVR", "IB_MODE_SEL", "VTRIP_SEL", "INP_DIS", "ANALOG_EN", "ANALOG_POL", "ANALOG_SEL"]
drive_mode = ["DM[2]", "DM[1]", "DM[0]"]
slow = "SLOW"
output_enable_n = "OE_N"
data = "OUT"
input = "IN"
open = ["AMUXBUS_A", "AMUXBUS_B", "IN_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H", "TIE_HI_ESD", "TIE_LO_ESD"]

[[configuration]]
name = "strong_fast"
dm = "110"
slow = 0
oe_n = 0
model_type = "I/O"
class = "push-pull"

[[configuration]]
name = "strong_slow"
dm = "110"
slow = 1
oe_n = 0
model_type = "I/O"
class = "push-pull"
# The slow pulldown settles about 335 ns after the edge at ss
edge_max_step = 2e-9
edge_window_steps = 250

[[configuration]]
name = "weak_pullup"
dm = "010"
slow = 0
oe_n = 0
model_type = "I/O"
class = "weak pull-up"
edge_max_step = 2e-9
edge_window_steps = 200

[[configuration]]
name = "open_drain_low"
dm = "100"
slow = 0
oe_n = 0
model_type = "I/O_open_drain"
class = "open-drain"

[[configuration]]
name = "input_only"
dm = "001"
slow = 0
oe_n = 1
model_type = "Input"
class = "input-only"

# The fast corner lies below the device models' range, so it is flagged as extrapolated
[[corner]]
name = "tt"
process = "tt"
temp = 25.0
vccd = 1.80
vddio = 3.30
column = "typ"

[[corner]]
name = "ss"
process = "ss"
temp = 125.0
vccd = 1.62
vddio = 2.97
column = "min"

[[corner]]
name = "ff"
process = "ff"
temp = -55.0
vccd = 1.98
vddio = 3.63
column = "max"

# Transient windows and step limits; the I-V sweeps are dc sweeps with a fixed point count
[simulation]
edge_max_step = 1e-9
edge_window_steps = 300
data_delay = 1e-9
data_transition = 1e-10
threshold_ramp = 2e-6
ccomp_frequency = 1e7
# The pad's capacitance is lossy above a few hundred megahertz. Its loss is read at 2.5 GHz with
# the pad above the input receiver's band, where the receiver draws no crowbar current.
branch_frequency = 2.5e9
branch_bias = 0.8
# The clamps' current grows tenfold in about 70 mV between 0.33 V and 1.31 V beyond each rail
# (ff to ss), so the I-V sweeps take 10 mV steps there
knee_from = 0.25
knee_to = 1.5
knee_step = 0.01

# Proof: each edge of each load is one transient of its own, in a window of
# largest steps. The fine-step reference reruns one load of each class at tt.
[proof]
fine_step = 5e-12

[[proof.window]]
class = "push-pull"
edge = "rising"
max_step = 1e-9
steps = 150
fine_span = 5e-9

[[proof.window]]
class = "push-pull"
edge = "falling"
max_step = 1e-9
steps = 150
fine_span = 5e-9

# The weak pull-up charges the line and 5 pF with a time constant of about 80 ns at ss
[[proof.window]]
class = "weak pull-up"
edge = "rising"
max_step = 1e-9
steps = 600
fine_span = 5e-9

[[proof.window]]
class = "weak pull-up"
edge = "falling"
max_step = 1e-9
steps = 150
fine_span = 5e-9

[[proof.window]]
class = "open-drain"
edge = "rising"
max_step = 1e-9
steps = 150
fine_span = 5e-9

# The pulldown's slow stage takes about 145 ns at ss to hold the line's 150 ohm pull-up
[[proof.window]]
class = "open-drain"
edge = "falling"
max_step = 1e-9
steps = 300
fine_span = 5e-9

[[proof.window]]
class = "input-only"
edge = "rising"
max_step = 1e-9
steps = 40
fine_span = 5e-9

[[proof.window]]
class = "input-only"
edge = "falling"
max_step = 1e-9
steps = 40
fine_span = 5e-9

# Board loads of the proof. None shares its impedance with a 50 ohm fixture.
[[load]]
name = "line_open"
classes = ["push-pull", "weak pull-up"]
about = "65 ohm line of 0.5 ns, far end open with 5 pF"
line = { impedance = 65.0, delay = 0.5e-9 }
c = 5e-12

[[load]]
name = "half_vddio_100"
classes = ["push-pull", "weak pull-up"]
about = "100 ohm to VDDIO/2"
r = 100.0
to_vddio = 0.5

[[load]]
name = "line_pullup_150"
classes = ["open-drain"]
about = "65 ohm line of 0.5 ns, far end 150 ohm to VDDIO with 5 pF"
line = { impedance = 65.0, delay = 0.5e-9 }
r = 150.0
to_vddio = 1.0
c = 5e-12

[[load]]
name = "pullup_1k"
classes = ["open-drain"]
about = "1 kohm to VDDIO with 10 pF"
r = 1000.0
to_vddio = 1.0
c = 10e-12

[[load]]
name = "overshoot_50"
classes = ["input-only"]
about = "board source through 50 ohm, overshooting each rail by 1 V"
r = 50.0
overshoot = { volts = 1.0, edge = 0.5e-9, relax = 2e-9 }
