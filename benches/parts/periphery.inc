* Bench periphery: the acknowledge logic (Verilator through d_cosim), its
* gated 50 MHz clock and its drivers into the channel.  The deck links
* build/aer_ack.so into its run folder before the first analysis:
*   shell ln -sf $ROOT/build/aer_ack.so aer_ack.so

* supply_ramps: see the front-end bias.  With 1 the output buffers run from
* the supply pin, so while the supply ramps no input of the pixel sits above it.
.param supply_ramps = 0

.subckt periphery supply req_on_n req_off_n rst_n_in ack_n rst event_valid event_on error vss

* channel requests and bench reset in
abridge_in [req_on_n req_off_n rst_n_in] [req_on_d req_off_d rst_n_d] bridge_in
* A band of 0.3 to 0.7 vdd keeps a slow or noisy edge from toggling the
* logic on every analog step.
.model bridge_in adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd} rise_delay = 1n fall_delay = 1n)

* gated clock
* The ring runs only while a request, the acknowledge or a reset is pending,
* so an idle channel costs the transient no time points.
* The ring is held off through the operating point, where it would never
* settle, by a start edge 1 ns into the transient.
vstart start 0 pwl(0 0 1n 0 2n 1)
abridge_start [start] [start_d] bridge_start
.model bridge_start adc_bridge(in_low = 0.5 in_high = 0.5)
aenable [~req_on_d ~req_off_d ~rst_n_d busy_d] enable_d clock_or
.model clock_or d_or(rise_delay = 1n fall_delay = 1n)
aring [start_d enable_d clk_d] clk_d clock_nand
.model clock_nand d_nand(rise_delay = 10n fall_delay = 10n)

* d_cosim runs the logic only at analog time points, so every rising clock
* edge must be one: a divided copy of the clock, which toggles once a period,
* drives an analog node through a bridge.  Without it the acknowledge came
* a whole analog step late.
aone one_d logic_high
.model logic_high d_pullup
aprobe one_d clk_d NULL NULL probe_d probe_n_d clock_divider
.model clock_divider d_tff(clk_delay = 0.1n rise_delay = 0.1n fall_delay = 0.1n)
abridge_clock [probe_d] [probe] bridge_probe
rprobe probe 0 1meg

* acknowledge logic
alogic [clk_d rst_n_d req_on_d req_off_d] [ack_d rst_d valid_d on_d error_d busy_d] ack_logic
.model ack_logic d_cosim(simulation = "./aer_ack.so")

* drivers
* Through the operating point, before the logic has seen its first reset
* edge, the pixel reset is held and the acknowledge released.  2 ns edges
* through 2 kohm stand for the periphery's output buffers and the column wire.
apower_on_rst [rst_d ~start_d] rst_held clock_or
apower_on_ack [ack_d ~start_d] ack_held clock_or
* An unknown level drives high: reset held and acknowledge released, the
* safe state, so the first analog solve sees no half-level logic.
.if (supply_ramps == 1)
abridge_out [ack_held rst_held] [ack_level rst_level] bridge_drive
.model bridge_drive dac_bridge(out_low = 0 out_high = 1 out_undef = 1 t_rise = 2n t_fall = 2n)
back ack_n_s vss v = v(ack_level) * v(supply, vss)
brst rst_s vss v = v(rst_level) * v(supply, vss)
.else
abridge_out [ack_held rst_held] [ack_n_s rst_s] bridge_drive
.model bridge_drive dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd} t_rise = 2n t_fall = 2n)
.endif
rack ack_n_s ack_n 2k
rrst rst_s rst 2k

* observation
abridge_probe [valid_d on_d error_d] [event_valid event_on error] bridge_probe
.model bridge_probe dac_bridge(out_low = 0 out_high = 1 t_rise = 1n t_fall = 1n)
.ends periphery
