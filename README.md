# Kasdel

Kasdel is one pixel channel of an event-based vision sensor for low-contrast
inspection, in IHP SG13G2 with sg13_hv MOS at 3.3 V. It turns the photocurrent
of one photodiode into ON and OFF address-events. In the high range it detects
about 1 % temporal contrast, and in the wide range about 8 %. Its event encoder
is an in-pixel asynchronous delta modulator: each event subtracts a fixed delta
from the modulator's virtual ground by switched capacitor instead of resetting
it, so the signal that arrives during the handshake is kept and sent as the
next event.

```
            vb_pr vcas vfb        vb_sf           gain, rst (stretched)    vrefh  vrefl
                 |                  |                |                        |      |
  pd --> [ photoreceptor ]--vpr-->[ follower ]--vsf-->[ CC-PGA ]--vpga-->[ delta modulator ]--vdm--+-->[ comparator ON  ]--cmp_on--+
  (bench       common-gate          pFET             18 / 36 dB           24 dB, Crst dump  ^     +-->[ comparator OFF ]--cmp_off-+
  photodiode)  n UT per e-fold      buffer           cap_cmim array                         |                                    |
                                                                       phi_h phi_l phi_s rst_dm                                  v
                                                                                 +------------------[ handshake cells ]<---------+
                                                                                                      |  ^        |
                                                                                       req_on_n, req_off_n  ack_n  rst
                                                                                                      v  |        |
                                                                                            [ periphery acknowledge, aer_ack.sv ]
```

The photoreceptor moves n·UT per e-fold of photocurrent, the CC-PGA multiplies
the change by 64 (high range) or 8 (wide range), and the modulator by 16. Two
comparators watch the modulator output against vrefh and vrefl = vdd/2 ± vtheta
(326 mV). When one trips, the handshake cell asks the periphery for an
acknowledge and, inside that handshake, dumps Crst, charged to vrefh or vrefl,
onto the virtual ground, which moves the output back by one delta. The contrast
threshold is therefore

    theta = vtheta · (Crst / Cin_dm) · (Cfb_pga / Cin_pga) / (A_sf · n · UT)

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions,
the result of every requirement at each corner and the main curves. The
CC-PGA is drawn (`layout/cc_pga.py`, described in `doc/cc_pga_layout.rst`),
and every channel bench runs on its extracted netlist. The other leaf cells
are not drawn yet and run as schematic netlists with estimated wire loads.
"Extracted" marks the rows whose bench runs the CC-PGA alone, so every other
channel figure comes from that mix, and "model" the rows that judge the
Verilog-A model (`model/kasdel_channel.va`). The limits are the
specification's, and every open item stands in `signoff/pending` with its
reason. All figures below come from one `.ci/run` of commit af5514d on a
clean clone on 2026-12-21, whose last steps are the whole
`signoff run signoff/cc_pga.toml` and `signoff run signoff/kasdel.toml` (the
runs that `make check` repeats). It took 29 min 4 s and 184.3 CPU-minutes on
8 cores, over the 183 that CI must stay under; the run of commit 75a86fc an
hour before, with the same simulations and figures, took 172.0 on a faster
machine (`doc/cpu_time.rst`, listed as `cpu_budget`).

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| function_typical | at least 2 events | 5 events | tt | met |
| function_corners | at least 2 events | 4 to 6 events | all | met |
| theta_high_on | 0.6 to 1.6 % | 0.854 to 1.11 % | ss_hot to ss_cold | met |
| theta_high_off | 0.6 to 1.6 % | 0.849 to 1.11 % | ss_hot to ss_cold | met |
| theta_wide_on | 5 to 13 % | 6.24 to 8.16 % | ss_hot to ss_cold | met |
| theta_wide_off | 5 to 13 % | 6.58 to 8.50 % | ss_hot to ss_cold | met |
| spread_high_on, spread_high_off | at most 0.25 | no figure from signoff, because 1 of 30 samples stops; 0.016 and 0.017 computed outside signoff from the figures of the 29 that finish | tt | open |
| theta_fine_on, theta_fine_off (stretch) | 0.4 to 0.65 % | 0.552 % and 0.562 % | tt | printed |
| noise_front_end | at most 100 uV | 77.2 uV (42.5 to 77.2) | ff_hot | met |
| ramp_on_count | within 10 % | 1.96 to 3.84 % | ff_hot to tt | met |
| ramp_no_off | no OFF event | 0 events | all | met |
| static_power | at most 1.5 uW | 0.847 uW | tt | met |
| loop_photoreceptor | at least 45 deg | 59.9 deg (59.9 to 62.1) | ff_hot | met |
| loop_pga | at least 45 deg | 66.1 deg (66.1 to 69.8), extracted | ff_hot | met |
| cc_pga_loop (CC-PGA configuration) | at least 45 deg | 66.1 deg (66.1 to 69.8), extracted | ff_hot | met |
| loop_modulator | at least 45 deg | 78.9 deg (78.9 to 80.3) | ss_cold | met |
| startup | at least 2 events | 4 to 6 events | all | met |
| model_theta_on, model_theta_off | within 10 % | -2.14 to -0.61 % and -2.84 to -1.61 %, model | ss_hot | met |
| model_sine_rate (stretch) | within 10 % | -2.74 %, model | tt | printed |
| photodiode_dark (own) | at most 3 pA | 2.50 pA (1.98 to 2.50) | ss_hot | met |
| comparator_release (own) | at most 0.33 us | 0.324 us (0.282 to 0.324) | ss_hot | met |
| modulator_residue (own) | at most 1 % | 0.118 % (0.057 to 0.118) | ff_hot | met |
| pga_reset_margin (own) | at least 1.3 | 2.06 (2.06 to 3.02) | ff_hot | met |
| modulator_reset_delay (own) | at least 1.3 | 6.32 (6.32 to 55.4) | tt | met |
| theta_high_symmetry (own) | 0.9 to 1.1 | 0.994 to 1.015 | ss_hot to ff_hot | met |
| modulator_delta_on, modulator_delta_off (own) | 293 to 359 mV | 319 and 317 mV | tt | met |
| modulator_dump_step (own) | within 5 mV | -6.18 to 13.0 mV | ff_hot to ss_hot | open |
| modulator_wrong_dumps, modulator_step_overlaps (own) | 0 | 0 and 0 | all | met |
| modulator_dump_offset (own) | within 4 mV | -2.96 to -2.22 mV | ff_hot to ss_cold | met |
| theta_high_quiet, theta_high_quiet_drift, theta_high_quiet_window (own) | 0 events, at most 33 mV, at least 100 us | 0 events, 2.48 to 3.49 mV, 182 to 201 us | all | met |
| the same and the wrong-polarity and overlap rows in every mismatch sample (own) | as at the corners | 0 events, 0.5 to 17.1 mV and 129 to 225 us, no event of the wrong polarity and no overlap in the 29 samples that finish; 1 stops | tt | open |
| step_decade_up, step_decade_down (own) | within 10 % | -32.0 to -25.4 % and -31.8 to -25.9 % | all | open |
| startup rows after a gain change and a reset (own) | at least 2 events, and no event from the reset to the next step | 2 to 4 events; 0 events | all | met |
| overlap rows (own) | 0 | 0 | all | met |
| wrong-polarity rows (own) | 0 | 0 | all | met |
| logic_failures, logic_checks | no failure in at least 50 checks | 0 failures in 352 checks | | met |
| flow_setup_slack | at least 0 ns | 0.914 ns | slow | met |
| flow_hold_slack | at least 0 ns | 0.111 ns | fast | met |
| flow_violations | 0 | 0 | | met |

The CC-PGA configuration also passes DRC (no violation), LVS (102 devices
and 10 ports) and its planted layout fault, and it is signed off on its own
(SIGNOFF PASS). The channel configuration ends SIGNOFF OPEN: 49 of its 60
items are met, its three planted faults are caught, and the 11 open items
are all in `signoff/pending`. The faults, patches in `tests/faults/` that
signoff applies to a copy, are the photoreceptor's damping capacitor left
out (caught by `loop_photoreceptor`), the wire load of vdm tied to the
modulator's virtual ground, which shrinks the delta and the modulator's gain
alike so that only the model moves against the transistors (caught by
`model_theta_on`), and an acknowledge released too early in `aer_ack`
(caught by `logic_failures`).

The event benches run with a maximum step of 200 ns (175 ns in the start-up
bench), because with the kit's transistor model
a handshake gate or a comparator that switches inside a long step can send
Newton astray for good. The design failure note "Event transients stop with
timestep too small" says what was found and tried, including which step
each bench needs to finish at every corner, and the CPU table in `doc/` has
the time of every run.

## The model

`model/kasdel_channel.va` is a continuous-time Verilog-A view of the whole
channel for OpenVAF (no event functions): the photoreceptor's volts per
e-fold and its lag, the follower, the CC-PGA's gain, high-pass and output
corner in both ranges, the modulator's gain and high-pass, Crst charged to
the measured delta and emptied into the virtual ground, the comparators as
slew-limited stages with hysteresis, and Delay1, Delay2, the request
latches and the reset stretches as smooth states. `make model` compiles it
into `build/kasdel_channel.osdi`. Its parameters are fitted at each corner:

| Parameters | From |
|---|---|
| photoreceptor slope and lag, follower gain | `benches/model_front.sp`, DC sweep and .ac of the photoreceptor and follower |
| CC-PGA gain in both ranges, high-pass and output corner | `benches/model_pga.sp`, .ac of the CC-PGA loaded by the modulator input |
| modulator gain and high-pass, comparator trip points and delay | `benches/model_modulator.sp`, .ac and DC sweeps, and a short step of one comparator |
| ON and OFF deltas, comparator release, Delay1, Delay2, reset stretches | the loop: the transistor theta run itself in `model`, and `benches/model_dumps.sp` in `model_sine` |

The `model` bench (`benches/model_theta.tcl`) runs the transistor deck of
`theta_high` first, fits the model, runs the model's own theta ramp and
prints the model's theta against the transistors' at each corner. The
`model_sine` bench (`benches/model_sine.tcl`) fits the model from block runs
alone and counts its events for a 100 Hz sinusoid against 4Af/theta.
`make model-records` runs the longer records on the model, outside CI (a
decade and more of sinusoid frequencies, and the event rate against
amplitude); their results are in `doc/model_records.rst`.

## Building and checking

The project needs `signoff`, the sign-off command installed on every machine
here, with ngspice 45, xschem, Verilator, Icarus Verilog, OpenVAF,
OpenROAD-flow-scripts under `$FLOW_HOME` (with openroad, yosys and KLayout)
and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands set up and check
everything:

    apt-get install -y tcl tcllib make g++ python3 python3-yaml time
    make check

`make` netlists the leaf cells from xschem, builds the acknowledge logic for
ngspice's d_cosim with Verilator, compiles the channel model with OpenVAF and
runs the function bench at typical.
`make layout` draws the CC-PGA into `build/layout/cc_pga.gds` with KLayout
and the kit's PCells. `make check` runs the tests of our measurement scripts
(`tests/run.tcl`), then `signoff run signoff/cc_pga.toml` (DRC, LVS and
extraction of the CC-PGA, and its loop on the extracted netlist) and
`signoff run signoff/kasdel.toml` (the channel). The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason.

`make logic` runs the acknowledge logic's Icarus benches alone. The
self-checking bench drives `aer_ack` from a behavioural pixel with a clock
gated as in the periphery, and the reset test fails on any unknown output
once `rst_n` is low. The script prints the failures and checks summed over
both, which are the figures of the `logic` bench in the configuration.

`make flow` takes the acknowledge logic through the stock OpenROAD flow and
prints its figures (see below). signoff runs the same script as the `flow`
bench.

`make nodeset` rewrites `benches/parts/theta_high_nodeset.inc`, the
operating point at tt from which the `theta_high` bench starts its solver
(half of its mismatch samples found none from a cold start). The committed
file was written from the channel as it is now.

`make plots RUN=<run folder>` redraws the datasheet's plots from the run
folder of a whole signoff run (`build/signoff/kasdel` by default) with
gnuplot, which CI does not need (`apt-get install gnuplot-nox`).

`make crossed` runs each block's shortest bench at the corners that cross
the locked ones (fast transistors at 3.0 V, slow with best-case passives and
so on). It is not part of CI, and its last results are in
`doc/crossed_corners.rst`.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `spice/kasdel_channel.spice` | channel top level |
| `benches/` | ngspice decks, shared bench parts in `parts/`, the event measurement `events.tcl` |
| `rtl/` | `aer_ack.sv`, its d_cosim shell, its Icarus benches with the behavioural pixel, and `run_logic.tcl` |
| `layout/` | KLayout script that draws the CC-PGA |
| `flow/` | OpenROAD flow configuration, constraints and script for `aer_ack` |
| `signoff/` | channel configuration, the locked limits, the CC-PGA's own configuration and limits, and the pending list |
| `corners/` | configuration of the crossed corners, run outside CI by `make crossed` |
| `tests/` | tests of the measurement scripts, and the planted faults in `faults/` |
| `model/` | Verilog-A model of the channel |
| `doc/` | datasheet and its plot script, design review, CPU table, CC-PGA layout, crossed corners, design failure notes |

## Acknowledge logic flow

`flow/run.tcl` runs the stock OpenROAD-flow-scripts flow on `rtl/aer_ack.sv`
for the ihp-sg13g2 platform, from synthesis to the routed GDS, with
`flow/config.mk` and two threads. It starts from an empty `build/flow` every
time and takes about 2 minutes. From the routed and extracted design it then
prints three figures:

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | worst setup or recovery slack over the slow and fast corners |
| `hold_slack_ns` | worst hold slack over the slow and fast corners |
| `route_violations` | DRC violations left by the detailed router |

The flow repairs timing at both corners (`CORNERS = slow fast`) with a hold
margin of 0.1 ns. The constraints in `flow/aer_ack.sdc` are:

| Ports | Constraint |
|---|---|
| `clk` | 20 ns (50 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| `rst_n`, `req_on_n`, `req_off_n` | asynchronous, 2 ns at most to the first flops, no hold or removal check |
| `ack_n`, `pixel_rst`, `event_valid`, `event_on`, `error` | output delay 4 ns (max) and 0 ns (min), 10 fF load |

Every input is driven by an `sg13g2_buf_4`, and cell and net delays are
derated by 5 % early and late. Port delays count from the mean clock arrival
at the registers (signoff's `sdc.tcl`), so timing repair waits until the
clock tree is built and the SDC is read again (`flow/post_cts.tcl`). Note
that the worst setup slack is set by the 2 ns bound on `rst_n` to the flops'
reset pins at the slow corner, not by the clock period. The output paths have
about 15 ns of slack there.
