# sky130 general-purpose pad, characterised for IBIS

cell = "sky130_fd_io__top_gpiov2"
kit = "sky130A"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
package = "package.toml"

# Configurations the main job characterises, and the fixed sample that CI runs
characterise = ["strong_fast", "strong_slow", "weak_pullup", "open_drain_low", "input_only"]
ci_sample = ["strong_fast", "weak_pullup", "open_drain_low", "input_only"]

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
