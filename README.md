# PATIQ

PATIQ is an integer-N LC charge-pump PLL for IHP SG13G2 1.2 V CMOS, -40 to 125 °C. Its oscillator runs at
7.68 to 8.0 GHz, 32 times a 240 to 250 MHz reference, and a CML divide-by-2 delivers four quadrature phases
I, Q, Ib and Qb at 3.84 to 4.0 GHz, each driving 50 fF of sampler clock input and wire, for the receive
lanes of a multi-lane serial link. The oscillator's tail current is set by amplitude-optimal tank biasing:
a budget of tank noise against tail noise upconverted through AM-to-PM conversion picks the amplitude at
each corner.

This is the first cut. Every analog block is a transistor-level schematic with junction areas and
estimated wire loads. The closed loop on transistors acquires from a 100 ps phase error and locks at every
corner, but it holds a static phase error of 21 to 42 ps, so the lock rows are not met yet. The logic, the
phase-domain model, the phase-noise and spur benches and the drawn divider are not built yet. Every open
item is listed in `signoff/pending`.

## 1 Block diagram

```
 ref ─┬─► pfd ─up/dn─► cp ─► lf ─ vctrl ─► vco + coil ─► cml_div2 ─ I Q Ib Qb ─► 4 x cml2cmos ─► I Q Ib Qb
      │    ▲            ▲ preset, vmid       ▲ band, tail, en                      │ I
      │    └─ fb 250 MHz ◄── tspc_div2 x 4 (÷16) ◄────────────────────────────────┘
      │                  fb ─► tspc_div2 x 2 (÷4) ─► fbclk ─────────────┐
      └─► tspc_div2 x 2 (÷4) ─► clk 62.5 MHz ─────────────────────────► patiq_ctrl (not built)
                 tank ─► peak_det ─► comp (amplitude) ─────────────────►
                vctrl ─► comp x 2 (window) ────────────────────────────►
   bandgap ─► bias ─► Icp, tail and CML references, vmid, vlo, vhi, vamp
```

The core (`spice/core.spice`) holds every block up to the outputs and the feedback divider. The two
divide-by-4 chains and the three comparators belong to the logic's interface and are not in the loop deck.

## 2 Results

The main figures are given in the following table, each with the bench and corner that made it. Every
run is `signoff run signoff/patiq.toml` or `signoff sim` of that bench. "Schematic" means transistor-level
netlists with junction areas and estimated wire loads, and nothing here comes from an extracted layout. An
estimate is computed from simulated sensitivities and device noise, never from a noiseless transient.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Closed loop, worst \|fb − ref\| over the last 20 reference cycles | 27.97 ps (missed, open) | at most 10 ps | bench `loop`, typical | schematic |
| Closed loop at fast and slow | 21.30 and 42.44 ps (missed, open) | at most 10 ps | bench `loop`, fast and slow | schematic |
| Static phase error at the end of the run (fb leading) | −28.0 ps | | bench `loop`, typical | schematic |
| Power in lock, outputs loaded, logic not included | 16.28 mW | at most 36 mW | bench `loop`, typical | schematic |
| Loop deck | 243 MOSFETs, 550 ns at 2.5 ps, 34.5 min of CPU | 280, 550 ns, about 20 min | bench `loop`, typical | |
| Lock point: band, vctrl, Kvco, Icp | 4, 0.5115 V, 378 MHz/V, 249 µA | | bench `loop`, typical | schematic |
| Loop bandwidth and phase margin from that Kvco and Icp | 5.28 MHz, 65.4° | 3.5 to 7 MHz, 55° | bench `loop`, typical (`patiq.loopgain`) | model on schematic figures |
| VCO range over vctrl 0.35 to 0.80 V, 16 bands | 7.246 to 8.430 GHz | covers 7.68 to 8.0 GHz | bench `vco`, typical | schematic |
| VCO range at slow and fast | 6.971 to 8.137 GHz, 7.542 to 8.703 GHz | covers 7.68 to 8.0 GHz | bench `vco`, slow and fast | schematic |
| Least overlap of adjacent bands (typical, slow, fast) | 1.06, 0.64, 1.10 steps | at least 0.25 | bench `vco` | schematic |
| Amplitude choice at typical | tail code 15 (5.41 mA), 989 mV differential peak | | bench `technique`, typical | schematic |
| Tank and tail terms at 1 MHz from 7.74 GHz, at that code | −115.9 and −120.4 dBc/Hz | | bench `technique`, typical | estimate |
| Amplitude choice at slow and fast | tail code 31 (7.02 mA), 1140 mV; code 11 (5.45 mA), 1037 mV | | bench `technique`, slow and fast | schematic |
| Quadrature error, worst of 20 mismatch samples | 9.83° | at most 3° | bench `quad`, typical | schematic (open) |

The lock transient of the typical run is plotted in `doc/plots/lock_typical.png` (bench `loop`, typical,
schematic), and the tuning curves in `doc/plots/tuning_typical.png` (bench `vco`, typical, schematic).

The loop runs at the tail code that the amplitude budget picks for its corner (`patiq.technique`), with the
band and vctrl that put the VCO at 32 × 250 MHz and the Kvco and Icp measured there. The power figure holds
every transistor supply of the core over the hold window with the four outputs loaded. The logic's power is
not in it yet, because the logic is not built.

## 3 Getting started

The project needs the tools of this machine: ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 with NumPy, SciPy and matplotlib, and `signoff`, the project's sign-off command. In a fresh
clone, these two commands set everything up and run it:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics and runs the closed loop at the typical corner (about 40 minutes), then writes the lock transient to `doc/plots/lock_typical.png` |
| `make test` | installs the Python packages, netlists the schematics and runs the unit tests |

CI runs `.ci/run`, which calls `make test` and then `signoff run` on every configuration in `signoff/`.
Only a last line of `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`.

## 4 Verification

`signoff/patiq.toml` (kind models) lists the leaf cells and includes the specification's limits
(`signoff/patiq.limits.toml`) and the benches and rows of each block under `signoff/parts/`. The benches
and the rows of the project's own are given in the following table.

| Bench | Source | Figures | Own rows |
|---|---|---|---|
| `loop` | `model/patiq/loop.py` | hold_error_ps, power_mw, mosfets, sim_ns, cpu_s, loop_bw_mhz, loop_pm_deg | |
| `vco` | `model/patiq/tuning.py` | f_low_ghz, f_high_ghz, overlap_min_steps, coverage_min_steps, Kvco per band | band_coverage |
| `technique` | `model/patiq/technique.py` | tail_code, amplitude_mv, ceff_ff, kampm, qt, noise by source, full_scale_mv | tail_reach |
| `quad` | `bench/quad.sp` | error_deg | |
| `cp` | `bench/cp.sp` | icp_ua, mismatch_pct, leak_na, preset_error_mv | preset_vmid, pump_match, pump_current |
| `bandgap` | `bench/bandgap.sp` | vbg_v, start_us | bandgap_low_supply, bandgap_start |
| `pfd`, `lf`, `bias`, `comp`, `div2`, `buffer`, `tspc`, `vco_peak` | `bench/` | block figures (`doc/blocks.rst`) | |

The loop bench first measures what the loop needs at its corner, then runs the whole transistor deck for
550 ns at 2.5 ps steps from those codes, with vctrl preset and the first reference edge 100 ps behind the
feedback divider's first edge. `hold_error_ps` is the worst |fb − ref| at the PFD's inputs over the last 20
reference cycles. The reference enters through 100 Ω with 30 ps edges, and each output carries a 50 fF
cap_cmim. The transient is noiseless, so its phase error is a settling figure, not random jitter.

## 5 Documents

| Document | Contents |
|---|---|
| `doc/blocks.rst` | first-cut figures of every block |
| `doc/technique.rst` | the amplitude budget, C_eff, K_am/pm and Q_T |
| `doc/design_review.rst` | the plan's review findings and what covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
