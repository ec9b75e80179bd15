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
extracted divider, and the phase-domain model follows its response to a phase step there. The PFD's
reset pulse, the pump's charge in phase and the quadrature error are still missed, each after three
recorded attempts, and the logic's flow is not done. The differential CML-to-CMOS converters tried for
the quadrature row were not kept, so the single-ended converter stays. Every open item is listed with its reason in
`signoff/pending`.

## 1 Block diagram

```
 ref ─┬─► pfd ─up/dn─► cp ─► lf ─ vctrl ─► vco + coil ─► cml_div2 ─ I Q Ib Qb ─► 4 x cml2cmos ─► I Q Ib Qb
      │    ▲ en         ▲ preset, vmid       ▲ band, tail, en, settle             │ I
      │    └─ fb 250 MHz ◄── tspc_div2 x 4 (÷16) ◄────────────────────────────────┘
      │                  fbb ─► tspc_div2 x 2 (÷4) ─► fbclk ────────────┐
      └─► tspc_div2 x 2 (÷4) ─► clk 62.5 MHz ─────────────────────────► patiq_ctrl
                 tank ─► peak_det ─► comp (amplitude) ─────────────────►
                vctrl ─► comp x 2 (window) ────────────────────────────►
   bandgap ─► bias ─► Icp, tail and CML references, vmid, vlo, vhi, vamp
```

fb drives only the PFD's input buffer. The fbclk chain takes the last feedback stage's complement through
two inverters, so that stage sees the same load every cycle. The PFD's enable and the pump's enable are
both `pump_en`. The oscillator has the port `settle` (the tail filter's bypass, driven by the logic),
which the plan's port list does not name, because the tail filter would otherwise take too long to settle
in the cold start (finding G1 in `doc/design_review.rst`).

## 2 Pins

The pins of the analog core (`spice/core.spice`) are given in the following table.

| Pin | Dir | Description |
|---|---|---|
| ref | in | reference clock |
| fb | out | feedback divider output, at the reference rate in lock (brought out for benches) |
| clk | out | logic clock, ref / 4 |
| fbclk | out | count clock, fb / 4 |
| vctrl | inout | loop filter node and oscillator control (brought out for benches) |
| out_i, out_q, out_ib, out_qb | out | quadrature outputs to the samplers |
| amp_hi | out | amplitude comparator, high when the peak detector is above the amp target |
| vctrl_lo, vctrl_hi | out | window comparators, high when vctrl is below vlo or above vhi |
| phase_wide | out | wide-pulse detector beside the PFD, high for at least one logic clock after an up or dn pulse wider than its set width |
| band[3:0] | in | capacitor bank code, band 0 is the highest frequency |
| tail[4:0] | in | tail DAC code |
| icp[2:0] | in | pump current code |
| amp[3:0] | in | amplitude target code |
| osc_en | in | oscillator and output buffers on |
| settle | in | tail filter bypassed while a trim settles |
| pump_en | in | pump on and PFD released; low holds the PFD reset |
| preset | in | vctrl driven to vmid |
| vdd, vss | supply | supply and ground |

The pins of the controller (`rtl/patiq_ctrl.sv`) are given in the following table. Its registers and
sequence are described in `doc/logic.rst`.

| Pin | Dir | Description |
|---|---|---|
| clk, rst_n | in | logic clock from the core; reset, asserted asynchronously |
| fbclk | in | count clock from the core, counted in its own domain |
| amp_hi, vctrl_lo, vctrl_hi | in | comparator outputs of the core |
| phase_wide | in | wide-pulse detector of the core, which restarts the lock test |
| cfg_req, cfg_we, cfg_addr[3:0], cfg_wdata[7:0] | in | four-phase register port |
| cfg_ack, cfg_rdata[7:0] | out | handshake answer and read data |
| band[3:0], tail[4:0], icp[2:0], amp[3:0] | out | codes to the core |
| osc_en, pump_en, preset, settle | out | controls to the core |
| lock, lol | out | lock and loss-of-lock flags |

## 3 Operating conditions

The conditions under which the results of section 4 hold are given in the following table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.26 | V |
| Temperature | −40 | 27 | 125 | °C |
| Reference frequency | 240 | 250 | 250 | MHz |
| Oscillator frequency (32 × reference) | 7.68 | 8.0 | 8.0 | GHz |
| Output frequency | 3.84 | 4.0 | 4.0 | GHz |
| Load on each output | | 50 | | fF |

Every figure is judged at three corners, listed in the following table.

| Corner | Process | vdd (V) | Temperature (°C) | Resistors, MIM capacitors, bipolars |
|---|---|---|---|---|
| typical | tt | 1.2 | 27 | typical |
| slow | ss | 1.14 | 125 | worst case |
| fast | ff | 1.26 | −40 | best case |

## 4 Results

The results are given in the following table, one figure a row. Every figure comes from the `signoff
run` of one clean-clone CI run (`.ci/run` on commit f958552, empty HOME). "Schematic" means
transistor-level netlists with estimated wire loads, "divider extracted" that the divider is simulated
from its drawn layout (capacitance only, fingers grouped per device as `doc/layout.rst` section 7
describes), and "model" the phase-domain model on block figures measured in the same run. Phase noise and
jitter are estimates from simulated sensitivities and device noise, never from a noiseless transient. A
dash marks a corner at which the figure was not run or its row does not apply. A row marked "pending" is
missed and stands in `signoff/pending`.

| Figure | Typical | Slow | Fast | Limit | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|
| Closed loop, worst \|fb − ref\| at the PFD's buffered inputs over the last 20 reference cycles | 4.96 | 7.57 | 7.38 | ≤ 10 | ps | `loop` | schematic, divider extracted |
| Mean error over the hold window | 4.31 | 6.67 | 6.59 | | ps | `loop` | schematic, divider extracted |
| Drift over the hold window | −0.054 | −0.085 | −0.065 | | ps a cycle | `loop` | schematic, divider extracted |
| Model against transistors on the 100 ps step, worst edge | 4.05 | 1.14 | 4.67 | ≤ 20 | % | `loop` | model and schematic, divider extracted |
| Residual of that step fitted in the model's structure: share of the model's gain | 1.079 | 1.024 | 1.096 | | | `loop` | model and schematic, divider extracted |
| Residual of that step fitted in the model's structure: extra lag | 1.54 | 0.54 | 1.87 | | ns | `loop` | model and schematic, divider extracted |
| Power in lock, outputs loaded, logic not included | 16.07 | 15.06 | 18.35 | ≤ 36 | mW | `loop` | schematic, divider extracted |
| Loop decks, simulated time, lock run and in-phase run | 397, 317 | 472, 392 | 396, 316 | | ns | `loop` | schematic, divider extracted |
| Loop decks, time steps, lock run and in-phase run | 159,876, 127,596 | 190,262, 157,930 | 159,531, 127,247 | | | `loop` | schematic, divider extracted |
| Loop decks, CPU time of the lock and in-phase runs together | 46.9 | 54.0 | 45.6 | | min | `loop` | schematic, divider extracted |
| Lock point: band, pump code | 5, 3 | 1, 7 | 9, 0 | | | `loop` | schematic, divider extracted |
| Lock point: vctrl | 0.567 | 0.575 | 0.513 | | V | `loop` | schematic, divider extracted |
| Lock point: Kvco | 454 | 316 | 499 | | MHz/V | `loop` | schematic, divider extracted |
| Lock point: pump's DC current, up leg | 304.1 | 316.0 | 295.0 | | µA | `loop` | schematic, divider extracted |
| Lock point: effective PFD-pump gain, slope of charge against phase error | 277.4 | 290.0 | 262.3 | | µA | `loop` | schematic, divider extracted |
| Lock point: comparators' branch on vctrl, R and C | 93.6, 2.12 | 105.2, 2.33 | 83.2, 1.92 | | kΩ, pF | `loop` | schematic, divider extracted |
| Lock point: phase margin in the model (its bandwidth is the row of `gain`) | 60.6 | 60.0 | 61.4 | | ° | `loop` | model |
| VCO range over vctrl 0.35 to 0.80 V, 16 bands | 7.261 to 8.485 | 6.982 to 8.144 | 7.570 to 8.810 | covers 7.68 to 8.0 | GHz | `vco` | schematic, divider extracted |
| Least overlap of adjacent bands | 1.32 | 0.69 | 1.69 | ≥ 0.25 | steps | `vco` | schematic, divider extracted |
| Locked-vctrl drift from −40 to 125 °C | 77.0 | 66.2 | 66.5 | ≤ 80 (own row) | mV | `vco` | schematic, divider extracted |
| Varactor-node pole | 419 | 360 | 491 | ≥ 300 (own row) | MHz | `vco_node` | schematic |
| Tail code chosen by the amplitude budget | 7 | 15 | 5 | | | `technique` | schematic, divider extracted |
| Tail current at the chosen code | 4.13 | 6.12 | 3.84 | | mA | `technique` | schematic, divider extracted |
| Differential amplitude at the chosen code | 798 | 1036 | 798 | | mV | `technique` | schematic, divider extracted |
| Amplitude at the highest tail code | 1876.5 | 1473.0 | 2106.2 | ≥ 989 (own row) | mV | `technique` | schematic, divider extracted |
| Tail codes above the chosen one | 24 | 16 | 26 | ≥ 1 (own row) | codes | `technique` | schematic, divider extracted |
| Oscillator phase noise at 1 MHz from 8.0 GHz | −112.8 | −114.2 | −112.1 | ≤ −102 | dBc/Hz | `vco_pn` | estimate, divider extracted |
| Tail share below the total at 1 MHz | 7.88 | 8.34 | 4.68 | stretch: ≥ 6 | dB | `vco_pn` | estimate, divider extracted |
| Quadrature error at the loaded buffer outputs, worst of 20 mismatch samples (pending) | 10.74 | – | – | ≤ 3 | ° | `quad` | schematic, divider extracted |
| Reference spur at 8 GHz | −77.8 | −67.9 | −83.6 | ≤ −42 | dBc | `pump` | schematic, divider extracted |
| PFD zero-charge offset at the buffered inputs, wide-pulse detector on its outputs | +0.39 | +0.22 | +1.01 | within ±5 (own row) | ps | `pfd` | schematic |
| PFD reset pulse (pending) | 159 | 227 | 114 | 80 to 150 (own row) | ps | `pfd` | schematic |
| Pump current | 252.7 | 235.8 | 261.0 | 225 to 275 (own row) | µA | `cp` | schematic |
| vctrl's move across the pump's enable, PFD inputs in phase | 0.92 | 0.71 | 1.20 | ≤ 5 (own row) | mV | `enable_kick` | schematic |
| Wide-pulse detector, narrowest pulse that fires it | 664 | 855 | 534 | ≤ 900 (own row) | ps | `phase_wide` | schematic |
| Wide-pulse detector, margin of its width over the in-phase pulse | 324 | 379 | 269 | ≥ 150 (own row) | ps | `phase_wide` | schematic |
| Wide-pulse detector, hold of its output after a wide pulse | 29.2 | 35.7 | 23.5 | ≥ 18 (own row) | ns | `phase_wide` | schematic |
| Pump charge in phase over the window, worst, in ps of Icp (pending) | 3.84 | 15.25 | 4.65 | ≤ 3 (own row) | ps | `cp` | schematic |
| Loop bandwidth over every lockable band, least | 3.564 | 3.723 | 3.788 | ≥ 3.5 | MHz | `model` | model, divider extracted |
| Loop bandwidth over every lockable band, greatest | 6.893 | 5.561 | 6.464 | ≤ 7 | MHz | `model` | model, divider extracted |
| Loop bandwidth at the nominal lock point, effective gain and vctrl's whole load | 6.777 | 5.535 | 6.325 | ≥ 3.5 (own row) | MHz | `gain` | model on schematic blocks, divider extracted |
| Least phase margin | 60.43 | 59.91 | 60.12 | ≥ 55 | ° | `model` | model, divider extracted |
| Random jitter, 10 kHz to 100 MHz at 4 GHz | 0.372 | 0.505 | 0.344 | ≤ 1.5 (stretch ≤ 1.2) | ps rms | `model` | estimate (model) |
| Cold start to lock | 31.14 | 31.68 | 31.81 | ≤ 40 | µs | `model` | model with the logic's RTL |
| Comparator offset, mean ± 3σ of 12 samples, worst common mode | 0.99 ± 6.3 | 0.85 ± 6.4 | 0.92 ± 5.8 | within ±10 (own row) | mV | `comp` | schematic |
| Logic bench, failed checks of 134 | 0 | – | – | 0 | | `logic` | RTL around the plant |
| Reset test, unknown outputs | 0 | – | – | 0 | | `logic` | RTL in Icarus |
| Whole CI, wall time (`signoff run` of the rows 72.1, its faults 14.9) | 87.8 | – | – | aim 30, limit 120 | min | CI | 8-core machine |

The loop deck holds 399 MOSFET instances, 386 of them in the schematics and 13 in the extracted divider,
whose 69 fingers are grouped per device with `m` (its 14 dummies carry no current and are left out). The
loop decks took 46.9, 54.0 and 45.6 CPU minutes at typical, slow and fast, against 58.1, 66.8 and 56.7
minutes with every finger a device of its own (CI run of commit 79df81f), on the same 8-core machine
with every bench of the run sharing it. The power figure holds every
transistor supply of the core over the hold window with the four outputs loaded, and the divider's 1.2
times larger latch current is in it. The logic's power is not in it, because the logic has not been
through the flow.

A clean-clone CI run of commit b786f53 (empty HOME, 8 cores, nothing else running) ended with exit 0:
`signoff/cml_div2.toml` gave SIGNOFF PASS and `signoff/patiq.toml` SIGNOFF OPEN, with 51 of 56 rows
passed, every missed row pending, and its three faults caught. It took 87.8 minutes of wall time and
598 CPU minutes, against the 30-minute aim. The figures of that run are those of the table, because
b786f53 changed only the layout fault's build against f958552. Most of the CPU time goes to the three
loop pairs (146 minutes in the run of f958552), the bench `model`, and the tail-code budget that each of
seven benches runs again at every corner (5.4 CPU minutes in one `signoff sim` run of the bench
`technique` at typical), because benches share no results.

The drawn divider moves the figures below against its schematic, at typical unless the row says
otherwise. Both columns have the divider's final sizes and the same converters. The `div2` and
`div2_fmax` figures come from `signoff sim` runs of those benches with and without `--schematic`, the
quadrature figures from `signoff sim signoff/patiq.toml quad --samples 20` on the schematic and from
the CI run on the extracted divider, and the lock point from the CI run (extracted) and a `signoff sim
--schematic` run of `loop`, stopped after the lock point and before its transistor decks, so the
schematic's static error was not measured. With the fingers grouped, each device of the divider draws one
length and width in the mismatch run, as a schematic device does, so the extracted quadrature figure rose
from 10.17° (fingers drawn one by one) to 10.74°.

| Figure | Schematic | Extracted | Unit | Bench |
|---|---|---|---|---|
| Divider delay, clock crossing to output crossing | 22.02 | 25.83 | ps | `div2` |
| Divider input capacitance, each tank node | 27.86 | 34.38 | fF | `div2` |
| Divider output swing | 0.460 | 0.428 | V | `div2` |
| Highest input frequency halved, typical, slow, fast | 14.72, 11.53, 16.97 | 12.38, 9.56, 14.44 | GHz | `div2_fmax` |
| Quadrature error, worst of 20 mismatch samples | 8.53 | 10.74 | ° | `quad` |
| Lock point: band, vctrl, Kvco | 5, 0.501, 483 | 5, 0.567, 454 | –, V, MHz/V | `loop` |
| Model bandwidth at the lock point | 7.208 | 6.777 | MHz | `loop` |

The lock transient of the typical run is plotted in `doc/plots/lock_typical.png` and the tuning curves
in `doc/plots/tuning_typical.png` (benches `loop` and `vco`, typical, schematic with the divider
extracted), and the model's bandwidth over every lock point and its phase step in
`doc/plots/model_typical.png`, `model_slow.png` and `model_fast.png`. All five are drawn by
`bench/patiq_bench/plots.py` from the CI run above. The divider's layout is plotted in
`doc/plots/layout_cml_div2.png` (drawn by `layout/plot.py` from the GDS).

## 5 Getting started

The project needs the tools of this machine: ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout's
Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. In a fresh clone these two
commands set everything up and run it.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, draws the divider and runs the closed loop at the typical corner, printing its stage and simulated time while it runs. It then prints the figures, writes the lock transient to `doc/plots/lock_typical.png` and names every row that misses, with whether it is pending. It exits 0 unless the run failed or a row that is not pending missed, and Ctrl-C stops the run and every simulation under it. |
| `make test` | installs the Python packages, netlists the schematics and runs the unit tests. This is the command that CI calls. |

`make netlists` and `make layout` must come before any `signoff sim`, because the benches read the cells'
netlists from `build/netlist` and the divider's layout from `build/gds`. `make help` lists every target. `make fits` runs the model bench at the three corners
and writes `model/fits/CORNER.json`. CI runs `.ci/run`, which calls `make test` and then `signoff run` on
every configuration in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off, and while items stand
in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## 6 Verification

`signoff/cml_div2.toml` (kind analog) signs off the drawn divider with DRC in the kit's KLayout deck,
LVS against its schematic, capacitance extraction and the row `div2_fmax` at the three corners. Its
fault `tests/faults/layout_load_via.patch` leaves out the Via2 under each load's output end, and LVS
catches it. `signoff/patiq.toml` names the same layout with `parasitics = "c"` and gives Magic's netlist with
the fingers grouped per device (`layout/lumped.py`, made by `make layout`), which signoff compares with
the schematic before its benches simulate it.

`signoff/patiq.toml` (kind models) lists the leaf cells and includes the specification's limits
(`signoff/patiq.limits.toml`) and the benches, rows and faults of each block under `signoff/parts/`. The
command benches are scripts in `bench/patiq_bench/` on the equations of `model/patiq/`. The block
measurements that more than one bench needs (tail-code budget, band and vctrl at a frequency, pump and
bias, filter, varactor node, PFD reset, oscillator phase noise, the logic's cold start) and the netlist
helpers are in `bench/patiq_bench/blocks.py`, and no bench imports another. The benches and the project's
own rows are given in the following table.

| Bench | Source | Figures | Own rows |
|---|---|---|---|
| `loop` | `bench/patiq_bench/loop.py` | hold_error_ps, static_error_ps, drift_ps_per_cycle, power_mw, step_mismatch_pct, residual_gain, residual_lag_ns, mosfets, cpu_s | |
| `model` | `bench/patiq_bench/model.py` | bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_ps, coldstart_us, noise terms | |
| `gain` | `bench/patiq_bench/gain.py` | effective pump gain and bandwidth at the nominal lock point | lock_bandwidth |
| `vco` | `bench/patiq_bench/tuning.py` | f_low_ghz, f_high_ghz, overlap_min_steps, coverage_min_steps, drift, Kvco per band | band_coverage, vctrl_drift |
| `technique` | `bench/patiq_bench/technique.py` | tail_code, amplitude_mv, ceff_ff, kampm, qt, noise by source, full_scale_mv, reserve_codes | tail_reach, tail_reserve |
| `vco_pn` | `bench/patiq_bench/vco_pn.py` | pn_1mhz_dbc, tail_margin_db, terms by source | |
| `pump` | `bench/patiq_bench/pump.py` | spur_dbc, static_offset_ps, kvco_mhz_per_v | |
| `logic` | `bench/patiq_bench/logic.py` | failures, unknown_outputs | |
| `pfd` | `bench/pfd.sp` | reset_ps, zero_offset_ps, pulse widths | pfd_reset, pfd_zero |
| `enable_kick` | `bench/enable_kick.sp` | vctrl's move across the pump's enable | pump_enable_kick |
| `phase_wide` | `bench/phase_wide.sp` | firing width, margin and hold of the wide-pulse detector | phase_wide_fire, phase_wide_silent, phase_wide_hold |
| `cp` | `bench/cp.sp` | icp_ua, mismatch_pct, leak_na, preset_error_mv, replica_pm_deg, charge_in_phase_ps | preset_vmid, pump_match, pump_current, pump_replica_margin, pump_phase_charge |
| `vco_node` | `bench/vco_node.sp` | varactor_pole_mhz, tail filter corner and settling | varactor_pole, tail_filter, tail_bypass_settle, varactor_bias_settle |
| `bandgap`, `bias` | `bench/bandgap.sp`, `bench/bias.sp` | vbg_v, start_us, vmid, vlo, vhi | bandgap_low_supply, bandgap_start, vmid_centre, window_symmetry |
| `comp`, `comp_kick` | `bench/comp.sp`, `bench/comp_kick.sp` | offset at three common modes, kickback on vctrl | offset and kickback rows |
| `lf`, `tspc`, `vco_peak` | `bench/` | filter R, C1, C2; toggling at 5 GHz; detector load | filter_r, filter_c1, filter_c2, tspc rows, peak_load |
| `quad`, `div2`, `buffer` | `bench/` | error_deg, divider and buffer figures | |
| `div2_fmax` | `bench/div2_fmax.sp`, in `signoff/cml_div2.toml` | fmax_ghz, the highest input frequency that the drawn divider halves | div2_fmax |

The loop bench measures what the loop needs at its corner (tail code, band and vctrl at 32 × 250 MHz,
pump trim, the PFD and pump's effective gain at the lock point, filter, varactor node and vctrl's whole
load), then runs two transistor decks side by side, alike in every respect except the initial error. The
lock run starts with the first counted reference edge 100 ps behind fb's first edge at the PFD's buffered
inputs and lasts until the sampled-data model has settled to within 5 ps, plus the 20-cycle hold window.
It gives the lock, hold and power figures. The in-phase run starts with no error and stops at the model's
settling. Both runs stop after a count of reference edges fixed in advance, and their edges are paired by
index. The step response is the two runs' edge-by-edge difference, so the divider's start-up and the
pump's enable are common to both and cancel. `step_mismatch_pct` is the worst difference between that
response and the sampled model's, as a share of the step, and the bench also prints the gain factor and
extra lag that fit the model to it. Both decks run at 2.5 ps steps, start with pump_en low, which holds
the PFD reset, and release it at 1 ns. The reference enters through 100 Ω with 30 ps edges, and each
output carries a 50 fF cap_cmim. The transients are noiseless, so their phase error is a settling figure,
not random jitter.

The model's pump gain is the charge that the PFD and pump deliver per unit phase error, from one
transient a vctrl level that steps through −100 to +100 ps of error (`blocks.pump_gain`), at 0.35 V, vlo,
vmid, vhi and 0.80 V. The window comparators' input gates load vctrl as a series R and C, which the
model carries as a branch of its own (`blocks.vctrl_load`, a small-signal run).

Three faults of `signoff/patiq.toml` are planted by patches in `tests/faults/`. A lock window of ±2 in the logic is caught by the
row `logic_bench`, and bank bits 1 and 2 of the oscillator wired to each other's band line by the row
`band_overlap` (−0.20, −0.43 and −0.07 steps at typical, slow and fast with the fault). These figures
are from the faults of the CI run above. The pump's reference mirror at half width is caught by the row
`bandwidth_low` of the bench `model`, which reads 2.357 MHz at fast and 2.320 MHz at typical with
the fault (`signoff sim` on a copy with the patch applied, not a CI run). Since the loop's re-centre for
the window comparators' cell (design review, finding W2) the fault no longer trips the own row
`lock_bandwidth` of the bench `gain` (3.636 MHz at fast).

## 7 Documents

| Document | Contents |
|---|---|
| `doc/blocks.rst` | figures of every block |
| `doc/layout.rst` | the drawn divider: floorplan, matching, verification and extracted figures |
| `doc/technique.rst` | the amplitude budget, C_eff, K_am/pm and Q_T |
| `doc/noise.rst` | the oscillator's phase noise by the impulse sensitivity function, and the spur |
| `doc/model.rst` | the phase-domain model |
| `doc/logic.rst` | the logic's ports, registers and cold-start sequence |
| `doc/design_review.rst` | the reviews' findings and what covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
