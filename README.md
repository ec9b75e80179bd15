# PATIQ

PATIQ is an integer-N LC charge-pump PLL for IHP SG13G2 1.2 V CMOS, -40 to 125 °C. Its oscillator runs at
7.68 to 8.0 GHz, 32 times a 240 to 250 MHz reference, and a CML divide-by-2 delivers four quadrature phases
I, Q, Ib and Qb at 3.84 to 4.0 GHz, each driving 50 fF of sampler clock input and wire, for the receive
lanes of a multi-lane serial link. The oscillator's tail current is set by amplitude-optimal tank biasing:
a budget of tank noise against tail noise upconverted through AM-to-PM conversion picks the amplitude at
each corner.

Every analog block is a transistor-level schematic with estimated wire loads, and the kit's model computes
every junction from the device geometry. The logic `patiq_ctrl` is synthesisable SystemVerilog with a
self-checking bench around a behavioural plant, and the phase-domain model gives bandwidth, margin, jitter,
spur, step responses and the cold start. The closed loop on transistors acquires from a 100 ps phase error and holds lock within 5.0, 9.9 and 7.7 ps at typical, slow and fast. The model's bandwidth at slow and fast and its agreement with the transistors at fast are still open. The drawn divider, the logic's flow and the
CML-to-CMOS buffer's redesign are not done yet. Every open item is listed in `signoff/pending`.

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

The core (`spice/core.spice`) holds every analog block: the outputs, the feedback divider, the two
divide-by-4 chains and the three comparators. fb drives only the PFD's input buffer, and the fbclk chain
takes the last feedback stage's complement through two inverters, so that stage sees the same load every cycle. The PFD's enable and the pump's enable are both `pump_en`.
The oscillator gained the port `settle` (the tail filter's bypass, driven by the logic), which the plan's
port list does not name; the reason is the tail filter's settling time in the cold start (design review
G1).

## 2 Results

The main figures are given in the following table, each with the bench and corner that made it. Every run
is `signoff sim signoff/patiq.toml BENCH --corner CORNER` on the committed design. "Schematic" means
transistor-level netlists with estimated wire loads, "model" the phase-domain model on block figures
measured in the same run, and nothing here comes from an extracted layout. Phase noise and jitter are
estimates from simulated sensitivities and device noise, never from a noiseless transient.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Closed loop, worst \|fb − ref\| at the PFD's buffered inputs over the last 20 reference cycles, typical | 6.16 ps | at most 10 ps | bench `loop`, typical | schematic |
| Same at slow and fast | 2.32 ps, 1.11 ps | at most 10 ps | bench `loop`, slow and fast | schematic |
| Mean error and drift over the hold window, typical, slow, fast | 5.35, −1.49, 0.06 ps; −0.067, +0.068, −0.087 ps a cycle | | bench `loop` | schematic |
| Power in lock, outputs loaded, logic not included, typical | 14.93 mW | at most 36 mW | bench `loop`, typical | schematic |
| Loop deck, typical, slow, fast | 384 MOSFETs; 400, 480, 400 ns; 161,240, 193,560, 161,250 steps; 17.8, 20.8, 19.2 CPU minutes | 30 CPU minutes a corner | bench `loop` | |
| Lock point, typical: band, vctrl, Kvco, pump code and Icp | 5, 0.501 V, 472 MHz/V, 4, 257.3 µA | | bench `loop`, typical | schematic |
| Model against transistors on the 100 ps step, typical, slow, fast | 31.4, 179.0, 27.3 % (missed, open) | at most 20 % | bench `loop` | model and schematic |
| VCO range over vctrl 0.35 to 0.80 V, 16 bands, typical, slow, fast | 7.285 to 8.522, 7.005 to 8.181, 7.595 to 8.847 GHz | covers 7.68 to 8.0 GHz | bench `vco` | schematic |
| Least overlap of adjacent bands, typical, slow, fast | 1.32, 0.69, 1.69 steps | at least 0.25 | bench `vco` | schematic |
| Locked-vctrl drift from −40 to 125 °C, typical, slow, fast | 74.4, 63.0, 64.1 mV | at most 80 mV | bench `vco` | schematic |
| Varactor-node pole, typical, slow, fast | 419, 360, 491 MHz | at least 300 MHz | bench `vco_node` | schematic |
| Amplitude choice, typical, slow, fast | code 7 (4.11 mA, 800 mV), code 15 (6.12 mA, 1038 mV), code 5 (3.84 mA, 801 mV) | | bench `technique` | schematic |
| Oscillator phase noise at 1 MHz from 8.0 GHz, slow | −114.3 dBc/Hz | at most −102 | bench `vco_pn`, slow | estimate |
| Tail share below the total at 1 MHz, slow | 11.17 dB | stretch: at least 6 | bench `vco_pn`, slow | estimate |
| Reference spur at 8 GHz, typical, slow, fast | −82.3, −91.5, −83.2 dBc | at most −42 | bench `pump` | schematic |
| PFD zero-charge offset at the buffered inputs, typical, slow, fast | +0.84, +0.86, +1.60 ps | within ±5 ps | bench `pfd` | schematic |
| PFD reset pulse, typical, slow, fast | 159, 227, 114 ps (missed, open) | 80 to 150 ps | bench `pfd` | schematic |
| Pump current, typical, slow, fast | 252.7, 235.8, 261.0 µA | 225 to 275 | bench `cp` | schematic |
| Pump charge in phase over the window, worst, typical, slow, fast | 4.39, 16.3, 5.22 ps of Icp (missed, open) | at most 3 ps | bench `cp` | schematic |
| Loop bandwidth over every lockable band, least and greatest, typical | 3.623, 6.942 MHz | 3.5 to 7 MHz | bench `model`, typical | model |
| Same at slow and fast | 3.509, 5.426 MHz; 3.955, 6.387 MHz | 3.5 to 7 MHz | bench `model` | model |
| Least phase margin, typical, slow, fast | 61.47, 61.99, 61.39° | at least 55° | bench `model` | model |
| Random jitter, 10 kHz to 100 MHz at 4 GHz, typical | 0.378 ps | at most 1.5 ps | bench `model`, typical | estimate (model) |
| Cold start to lock, typical, slow, fast | 31.8, 31.0, 31.0 µs | at most 40 µs | bench `model` | model with the logic's RTL |
| Comparator offset, mean ± 3σ of 12 samples, worst common mode | 0.85 ± 6.4 mV | within ±10 mV | bench `comp`, slow | schematic |
| Logic bench failed checks, reset test unknown outputs | 0 of 115, 0 | 0, 0 | bench `logic` | RTL around the plant |

The lock transient of the typical run is plotted in `doc/plots/lock_typical.png` (bench `loop`, typical,
schematic), and the tuning curves in `doc/plots/tuning_typical.png` (bench `vco`, typical, schematic, first
cut). The power figure holds every transistor supply of the core over the hold window with the four outputs
loaded. The logic's power is not in it, because the logic has not been through the flow.

## 3 Getting started

The project needs the tools of this machine: ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11 with NumPy, SciPy, matplotlib, pytest and cocotb, and `signoff`, the project's
sign-off command. In a fresh clone, these two commands set everything up and run it:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics and runs the closed loop at the typical corner (about 30 minutes), printing its stage and simulated time while it runs, then prints its figures and writes the lock transient to `doc/plots/lock_typical.png` |
| `make test` | installs the Python packages, netlists the schematics and runs the unit tests |

`make fits` runs the model bench at the three corners and writes `model/fits/CORNER.json`. CI runs
`.ci/run`, which calls `make test` and then `signoff run` on every configuration in `signoff/`. Only a last
line of `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.
A whole `.ci/run` on a clean clone with an empty HOME took 61 minutes of wall time and 349 CPU minutes
on an 8-core machine, of which the faults took 22 minutes. That is over the 30 minutes that CI aims at and
inside its 120-minute limit.

## 4 Verification

`signoff/patiq.toml` (kind models) lists the leaf cells and includes the specification's limits
(`signoff/patiq.limits.toml`) and the benches, rows and faults of each block under `signoff/parts/`. The
command benches are scripts in `bench/patiq_bench/` on the equations of `model/patiq/`. The benches and
the rows of the project's own are given in the following table.

| Bench | Source | Figures | Own rows |
|---|---|---|---|
| `loop` | `bench/patiq_bench/loop.py` | hold_error_ps, static_error_ps, drift_ps_per_cycle, power_mw, step_mismatch_pct, mosfets, steps, sim_ns, cpu_s | |
| `model` | `bench/patiq_bench/model.py` | bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_ps, coldstart_us, noise terms | |
| `vco` | `bench/patiq_bench/tuning.py` | f_low_ghz, f_high_ghz, overlap_min_steps, coverage_min_steps, drift, Kvco per band | band_coverage, vctrl_drift |
| `technique` | `bench/patiq_bench/technique.py` | tail_code, amplitude_mv, ceff_ff, kampm, qt, noise by source, full_scale_mv, reserve_codes | tail_reach, tail_reserve |
| `vco_pn` | `bench/patiq_bench/vco_pn.py` | pn_1mhz_dbc, tail_margin_db, terms by source | |
| `pump` | `bench/patiq_bench/pump.py` | spur_dbc, static_offset_ps, kvco_mhz_per_v | |
| `logic` | `bench/patiq_bench/logic.py` | failures, unknown_outputs | |
| `pfd` | `bench/pfd.sp` | reset_ps, zero_offset_ps, pulse widths | pfd_reset, pfd_zero |
| `cp` | `bench/cp.sp` | icp_ua, mismatch_pct, leak_na, preset_error_mv, replica_pm_deg, charge_in_phase_ps | preset_vmid, pump_match, pump_current, pump_replica_margin, pump_phase_charge |
| `vco_node` | `bench/vco_node.sp` | varactor-node pole, tail filter corner and settling | varactor_pole, tail_filter, tail_bypass_settle, varactor_bias_settle |
| `bandgap`, `bias` | `bench/bandgap.sp`, `bench/bias.sp` | vbg_v, start_us, vmid, vlo, vhi | bandgap_low_supply, bandgap_start, vmid_centre, window_symmetry |
| `comp`, `comp_kick` | `bench/comp.sp`, `bench/comp_kick.sp` | offset at three common modes, kickback on vctrl | offset and kickback rows |
| `lf`, `tspc`, `vco_peak` | `bench/` | filter R, C1, C2; toggling at 5 GHz; detector load | filter_r, filter_c1, filter_c2, tspc rows, peak_load |
| `quad`, `div2`, `buffer` | `bench/` | error_deg, divider and buffer figures | |

The loop bench measures what the loop needs at its corner with the model bench's functions (tail code,
band and vctrl at 32 × 250 MHz, pump trim and current, filter, varactor node), takes its run length from the
sampled-data model's settling to within 5 ps plus the 20-cycle hold window, then runs the whole transistor
deck at 2.5 ps steps. The deck starts with pump_en low, which holds the PFD reset, and releases it at 1 ns.
One reference pulse before the release times the reference's path to the PFD's buffer, and the first
counted reference edge is then placed 100 ps behind fb's first edge at the PFD's buffered inputs.
`hold_error_ps` is the worst |fb − ref| at the buffered inputs over the last 20 reference cycles, printed
with its mean and drift. The reference enters through 100 Ω with 30 ps edges, and each output carries a
50 fF cap_cmim. The transient is noiseless, so its phase error is a settling figure, not random jitter.
Three faults are planted by patches in `tests/faults/`. A lock window of ±2 in the logic is caught by the
row `logic_bench`, and bank bits 1 and 2 of the oscillator wired to each other's band line by the row
`band_overlap` (−0.20 steps at typical, against 1.32 without the fault). The pump's reference mirror at
half width is aimed at the row `bandwidth_low` of the model bench, which is 3.509 MHz at slow without the
fault.

## 5 Documents

| Document | Contents |
|---|---|
| `doc/blocks.rst` | figures of every block |
| `doc/technique.rst` | the amplitude budget, C_eff, K_am/pm and Q_T |
| `doc/noise.rst` | the oscillator's phase noise by the impulse sensitivity function, and the spur |
| `doc/model.rst` | the phase-domain model and its figures |
| `doc/logic.rst` | the logic's ports, registers and cold-start sequence |
| `doc/design_review.rst` | the reviews' findings and what covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
