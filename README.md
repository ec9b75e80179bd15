# PATIQ

PATIQ is an integer-N LC charge-pump PLL for the IHP SG13G2 PDK. It clocks the receive lanes of a
multi-lane serial link with quadrature phases I, Q, Ib and Qb, taken from a CML quadrature divider behind
an LC oscillator. The analog core `patiq_core` holds the oscillator with its band bank and tail DAC, the
PFD, charge pump and loop filter, the dividers, the peak detector and the window comparators. The
synthesisable controller `patiq_ctrl` runs the start-up sequence, the band search, the amplitude trim,
lock detection and the register port. The oscillator's tail current is set by amplitude-optimal tank
biasing, in which a budget of tank noise against tail noise upconverted through AM-to-PM conversion picks
the amplitude at each corner.

Every analog block is a transistor-level schematic with estimated wire loads, except the CML quadrature
divider, which is drawn in Magic (`layout/cml_div2.tcl`, described in `doc/layout.rst`) and simulated from
its extracted layout in every bench that holds it. The kit's model computes every junction of the
schematics from the device geometry. The closed loop on transistors locks at every corner with the
extracted divider, and the phase-domain model follows its response to a phase step there. The logic goes
through the kit's stock OpenROAD flow with no violation and positive slack at its slow and fast corners.
The PFD's reset pulse, the pump's charge in phase and the quadrature error are still missed, each after
three recorded attempts. The differential CML-to-CMOS converters tried for
the quadrature row were not kept, so the single-ended converter stays. Every open item is listed with its reason in
`signoff/pending`.

The datasheet (`doc/datasheet.rst`) gives the block diagram, the pins, the operating conditions and
corners, the modes, registers and cold start, every row of the specification with its figure at each
corner and the run that made it, the drawn divider's figures and what is not met.

## 1 Results

The figures come from the `signoff run` of one clean-clone CI run, `.ci/run` on commit c5a798d (empty
HOME, 8 cores, with other simulations running beside it for part of the run). `signoff/cml_div2.toml`
gave SIGNOFF PASS, and in `signoff/patiq.toml` every row passed but the three pending misses and the
row `logic_bench`, whose case `calibrate_cold_run_hot` failed 4 checks with the new fits. The next
commit (06ea7d6) mends that case, and the bench `logic` then passes all 167 checks (`signoff sim
signoff/patiq.toml logic`); the logic's figures below come from that run. The whole CI has not been
run on the final commit. CI's time is that of an earlier clean-clone `.ci/run`, on commit e9423f5
(empty HOME, 8 cores, nothing else running): 64.5 minutes of wall time (rows 42.6 minutes, faults 18.3)
and 421 CPU minutes, against the 30-minute aim and over the 50 minutes and 300 CPU minutes that keep a
loaded machine under the 120-minute limit at which a landing is refused. The benches now run the
amplitude trim's steps in place of the tail-code budget, and the time of the current design on an
unloaded machine has not been measured. The specification's rows are
summarised in the following table, with the worst figure of the three corners (or of the row's own
corner) and the source of each. "Divider extracted" means that the drawn divider is simulated from its
layout, and phase noise and jitter are estimates from simulated sensitivities and device noise, never
from a noiseless transient. The datasheet, section 6, gives every corner and every row of the project's
own.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| Oscillator range, 16 bands over vctrl 0.35 to 0.80 V | covers 7.68 to 8.0 GHz | 7.577 to 8.155 GHz | schematic, divider extracted | met |
| Least overlap of adjacent bands | ≥ 0.25 steps | 0.602 steps (slow) | schematic, divider extracted | met |
| Oscillator phase noise at 1 MHz from 8.0 GHz | ≤ −102 dBc/Hz at slow | −114.0 dBc/Hz | estimate, divider extracted | met |
| Random jitter, 10 kHz to 100 MHz at 4 GHz | ≤ 1.5 ps at typical (stretch ≤ 1.2) | 0.375 ps | estimate (model) | met, stretch met |
| Reference spur at 8 GHz | ≤ −42 dBc | −67.6 dBc (slow) | schematic, divider extracted | met |
| Loop bandwidth over every lockable band, each at the tail code that the trim leaves | 3.5 to 7 MHz | 3.732 to 6.375 MHz (typical) | model, divider extracted | met |
| Least phase margin | ≥ 55° | 55.83° (slow) | model, divider extracted | met |
| Quadrature error, worst of 20 mismatch samples | ≤ 3° | 10.74° (typical) | schematic, divider extracted | missed, pending |
| Cold start to lock | ≤ 40 µs | 32.13 µs (fast) | model with the logic's RTL | met |
| Power in lock, outputs loaded, with the logic | ≤ 36 mW at typical | 18.59 mW (16.68 core, 1.91 logic) | schematic, divider extracted, ten transistor cycles in lock; logic from its routed netlist | met |
| Tail upconversion below the total at 1 MHz | stretch: ≥ 6 dB | 6.29 dB (fast) | estimate, divider extracted | stretch met |
| Closed loop, worst error over the last 20 reference cycles | ≤ 10 ps | 8.08 ps (fast) | settling pair: schematic blocks with a behavioural oscillator and dividers; ten cycles of the whole transistor deck (divider extracted) give the count of 32 and a correction of the right sign | met |
| Model against transistors on a 100 ps phase step | ≤ 20 % | 5.22 % (typical) | model and settling pair (schematic blocks, behavioural oscillator and dividers) | met |
| Logic bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | RTL | met |
| Logic's routing and antenna violations after the stock flow | 0 | 0 | layout (stock flow) | met |
| Logic's worst setup or hold slack, flow's slow and fast corners | ≥ 0 ns | 0.115 ns (hold, fast) | layout (stock flow) | met |

Of the project's own rows, the PFD's reset pulse (159, 227 and 114 ps against 80 to 150 ps) and the
pump's charge in phase (3.84, 15.25 and 4.65 ps against 3 ps) are missed and pending. The plots of the
lock transient, the tuning curves, the loop model, the phase noise by source and the divider's layout
are in `doc/plots/` and are shown in the datasheet with their runs and generators.

## 2 Getting started

The project needs the tools of this machine: ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout's
Python module (`$PYTHON_EXE`), Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. In a fresh clone these two
commands set everything up and run it.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, draws the divider and runs the closed loop at the typical corner in its full form, the settling pair with every block on transistors (about 50 minutes, outside CI), printing its stage and simulated time while it runs. It then prints the figures, writes the lock transient to `doc/plots/lock_typical.png` and names every row that misses, with whether it is pending. It exits 0 unless the run failed or a row that is not pending missed, and Ctrl-C stops the run and every simulation under it. |
| `make test` | installs the Python packages, netlists the schematics and runs the unit tests. This is the command that CI calls. |

`make netlists`, `make layout` and `make flow` must come before any `signoff sim`, because the benches
read the cells' netlists from `build/netlist`, the divider's layout from `build/gds` and the logic's
routed layout from `build/flow`. `make help` lists every target. `make fits` runs the model bench at the three corners
and writes `model/fits/CORNER.json`. `make plots RUN=FOLDER RUN_NAME="CI run of commit ..."` draws the
phase noise by source at typical from the model and vco_pn benches of a finished `signoff run` in FOLDER,
and stops unless the plotted spectra integrate to the jitter that the run printed. `make datasheet
RUN=FOLDER RUN_NAME="CI run of commit ..."` writes the row tables of the datasheet, section 6, from the
same run. `make times RUN=FOLDER` prints the wall and CPU minutes of every bench and corner of a finished
`signoff run` (or `signoff sim`) in FOLDER, the CPU minutes of a command bench summed over the ngspice runs that
it records and those of a deck bench taken as its wall time. CI runs `.ci/run`, which calls `make test` and then `signoff run` on
every configuration in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off, and while items stand
in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## 3 Verification

`signoff/cml_div2.toml` (kind analog) signs off the drawn divider with DRC in the kit's KLayout deck,
LVS against its schematic, capacitance extraction and the row `div2_fmax` at the three corners. Its
fault `tests/faults/layout_load_via.patch` leaves out the Via2 under each load's output end, and LVS
catches it. `signoff/patiq.toml` names the same layout with `parasitics = "c"` and gives Magic's netlist with
the fingers grouped per device (`layout/lumped.py`, made by `make layout`), which signoff compares with
the schematic before its benches simulate it.

The logic goes through the kit's stock OpenROAD flow by `make flow` (settings in `flow/config.mk`,
constraints in `flow/patiq_ctrl.sdc`, results in `build/flow`), which CI runs before `signoff run`. The
bench `flow` times the final ODB at the slow and the fast Liberty corner, one at a time, with the 5 %
derate, and counts the detailed router's and the antenna check's violations. The loop bench's
`power_mw` is the transistor supplies' power in lock (`supply_power_mw`) plus the logic's power
(`logic_power_mw`), which OpenROAD computes on the routed `patiq_ctrl` with the Liberty nearest the
corner, both clocks at 62.5 MHz and OpenSTA's default activity. The logic datasheet, section 7, gives
the flow's settings and results.

`signoff/patiq.toml` (kind models) lists the leaf cells and includes the specification's limits
(`signoff/patiq.limits.toml`) and the benches, rows and faults of each block under `signoff/parts/`. The
command benches are scripts in `bench/patiq_bench/` on the equations of `model/patiq/`. The block
measurements that more than one bench needs (tail-code budget, amplitude trim, band and vctrl at a frequency, pump and
bias, filter, varactor node, PFD reset, oscillator phase noise, the logic's cold start) and the netlist
helpers are in `bench/patiq_bench/blocks.py`, and no bench imports another. The benches and the project's
own rows are given in the following table.

| Bench | Source | Figures | Own rows |
|---|---|---|---|
| `loop` | `bench/patiq_bench/loop.py` | hold_error_ps, static_error_ps, drift_ps_per_cycle, step_mismatch_pct, residual_gain, residual_lag_ns (settling pair); fb_cycles, correction_uv, power_mw (supply_power_mw plus logic_power_mw) (ten-cycle run); mosfets, settle_mosfets, cpu_s, wall_s | loop_count, loop_correction |
| `model` | `bench/patiq_bench/model.py` | bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_ps, coldstart_us, noise terms, each band at its trimmed tail code; gain_lock_ua, bw_lock_mhz, pm_lock_deg (own sweep at the nominal lock point); trim_rule_codes (the RTL's cold start against the trim rule) | lock_bandwidth, trim_rule |
| `vco` | `bench/patiq_bench/tuning.py` | f_low_ghz, f_high_ghz, overlap_min_steps, coverage_min_steps, drift, Kvco per band | band_coverage, vctrl_drift |
| `technique` | `bench/patiq_bench/technique.py` | tail_code, amplitude_mv, ceff_ff, kampm, qt (left out when infinite), gate_share_ppm, noise by source, full_scale_mv, reserve_codes | tail_reach, tail_reserve |
| `vco_pn` | `bench/patiq_bench/vco_pn.py` | pn_1mhz_dbc, tail_margin_db, terms by source | |
| `pump` | `bench/patiq_bench/pump.py` | spur_dbc, static_offset_ps, kvco_mhz_per_v | |
| `logic` | `bench/patiq_bench/logic.py` | failures, unknown_outputs | |
| `flow` | `bench/patiq_bench/flow.py`, `flow.tcl` | violations, worst_slack_ns, setup, hold and power at slow and fast | |
| `pfd` | `bench/pfd.sp` | reset_ps, zero_offset_ps, pulse widths | pfd_reset, pfd_zero |
| `enable_kick` | `bench/enable_kick.sp` | vctrl's move across the pump's enable | pump_enable_kick |
| `phase_wide` | `bench/phase_wide.sp` | firing width, margin and hold of the wide-pulse detector | phase_wide_fire, phase_wide_silent, phase_wide_hold |
| `cp` | `bench/cp.sp` | icp_ua, mismatch_pct, leak_na, preset_error_mv, replica_pm_deg, charge_in_phase_ps | preset_vmid, pump_match, pump_current, pump_replica_margin, pump_phase_charge |
| `bank` | `bench/bank.sp` | cap_band00_ff to cap_band15_ff, mean_step_ff, step_min_ratio, step_max_ratio, step_worst_ratio | band_step |
| `vco_node` | `bench/vco_node.sp` | varactor_pole_mhz, tail filter corner and settling | varactor_pole, tail_filter, tail_bypass_settle, varactor_bias_settle |
| `bandgap`, `bias` | `bench/bandgap.sp`, `bench/bias.sp` | vbg_v, start_us, vmid, vlo, vhi | bandgap_low_supply, bandgap_start, vmid_centre, window_symmetry |
| `comp`, `comp_kick` | `bench/comp.sp`, `bench/comp_kick.sp` | offset at three common modes, kickback on vctrl | offset and kickback rows |
| `lf`, `tspc`, `vco_peak` | `bench/` | filter R, C1, C2; toggling at 5 GHz; detector load | filter_r, filter_c1, filter_c2, tspc rows, peak_load |
| `quad`, `div2`, `buffer` | `bench/` | error_deg, divider and buffer figures | |
| `div2_fmax` | `bench/div2_fmax.sp`, in `signoff/cml_div2.toml` | fmax_ghz, the highest input frequency that the drawn divider halves | div2_fmax |

The loop bench measures what the loop needs at its corner (the tail code that the amplitude trim leaves, band and vctrl at 32 × 250 MHz,
pump trim, the PFD and pump's effective gain at the lock point, filter, varactor node and vctrl's whole
load), then runs the specification's two-run form of the closed loop. The settling pair (`settle_lock`,
`settle_phase`) keeps every block on transistors except the oscillator and the dividers, which are one
behavioural source whose frequency follows a quadratic fit of the oscillator's tuning measured by the
bench at that corner, divided by 32. The lock run starts with the first counted reference edge 100 ps
behind fb's first edge at the PFD's buffered inputs and lasts until the sampled-data model has settled
to within 5 ps, plus the 20-cycle hold window. The in-phase run starts with no error and stops at the
model's settling. Their edges are paired by index, and the step response is the two runs' edge-by-edge
difference, so the divider's start-up and the pump's enable are common to both and cancel. The pair gives
`hold_error_ps` and `step_mismatch_pct`, the worst difference between that response and the sampled
model's as a share of the step. The ten-cycle run (`check`) runs the whole transistor deck from lock
with fb 50 ps late for ten reference cycles from fb's second edge (the divider chain's first period from
its initial state is not a reference cycle, and the pump is released between those edges), and gives the count (`fb_cycles`, tank cycles per fb
period), the sign of the correction (`correction_uv`, the least step of the filter's C1 node toward
lock in any cycle) and `power_mw`. `make loop` runs the full form instead (`LOOP_FORM=full`): the
settling pair on the whole transistor deck (`loop_closed`, `loop_phase`, about 50 minutes a corner). The
runs, their decks and their figures are given in "PATIQ phase-domain model", section 6, and the decks'
conditions and figures in the datasheet, section 7.1.

The model's pump gain is the charge that the PFD and pump deliver per unit phase error, from one
transient a vctrl level that steps through −100 to +100 ps of error (`blocks.pump_gain`), at 0.35 V, vlo,
vmid, vhi and 0.80 V. The window comparators' input gates load vctrl as a series R and C, which the
model carries as a branch of its own (`blocks.vctrl_load`, a small-signal run).

Four faults of `signoff/patiq.toml` are planted by patches in `tests/faults/`. A lock window of ±2 in
the logic is caught by the row `logic_bench`. Bank bits 1 and 2 of the oscillator wired to each other's
band line are aimed at the own row `band_step` of the bench `bank`, a deck of a few seconds, where the
step farthest from the mean reads −3.00 mean steps at typical, slow and fast with the fault, against 0.7
to 1.3 (`signoff sim` on a patched copy, schematic). The pump's reference mirror at half width is aimed
at the own row `icp_base` of the bench `bias`, the reference's current at trim code 0, which reads 11.2
to 14.3 µA with the fault against 20 to 31 µA (`signoff sim` on a patched copy, schematic). The loop
filter's resistor drawn 2 µm wide, which halves R, is aimed at the row `lock_bandwidth` of the bench
`model`, a row of the model on schematic blocks: 3.270 MHz at slow with the fault against 3.5 MHz, and
3.879 and 4.009 MHz at typical and fast (the fault's run in CI on commit e9423f5). The datasheet,
section 7.4, gives the faults' figures of the run of commit 02232a7.

## 4 Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the datasheet: pins, conditions, modes and registers, every row with its figures and run, what is not met |
| `doc/blocks.rst` | figures of every block |
| `doc/layout.rst` | the drawn divider: floorplan, matching, verification and extracted figures |
| `doc/technique.rst` | the amplitude budget, C_eff, K_am/pm and Q_T |
| `doc/noise.rst` | the oscillator's phase noise by the impulse sensitivity function, and the spur |
| `doc/model.rst` | the phase-domain model |
| `doc/logic.rst` | the logic's ports, registers and cold-start sequence |
| `doc/design_review.rst` | the reviews' findings and what covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
