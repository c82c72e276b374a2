# The fujis package

The `fujis` Tcl package in `tcl/` measures the kit's gm/ID tables and Pelgrom coefficients, sizes two-stage op-amps from them, compares its predictions with ngspice, and writes a block's schematic, testbenches and datasheets. You load it from the repository root in `tclsh`.

```tcl
lappend auto_path tcl
package require fujis
fujis::tables -devices {nfet_01v8 pfet_01v8} -L {0.5 1 2} -corners {tt ss ff}
fujis::lookup nfet_01v8 -L 1 -gmid 15 -corner tt -vds 0.9
fujis::mismatch -devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt} -corner tt
```

| Command | What it gives |
|---|---|
| `fujis::tables` | one table per device and length under `build/tables/CORNER_TEMP/`, holding ID/W, gm/ID, gm/gds, fT = gm/(2π·Cgg) and VDSAT against VGS at each VDS. Options `-devices`, `-L`, `-corners`, `-temp`, `-vds`, `-vgs {start stop step}` and `-w` (µm) |
| `fujis::lookup` | every quantity of a table at one of `-gmid`, `-idw` (A/µm) or `-vgs`, at `-L`, `-corner` and `-vds` (default 0.9 V) |
| `fujis::model opamp -comp indirect_series PARAMS` | the closed forms of Section III of the paper, the exact poles and zeros of the nodal model (dominant pole, non-dominant pair as fn and Q), and the predicted DC gain, unity-gain frequency, phase margins, gain margin and follower peaking. `-comp miller_rz` gives the same for Miller compensation with a zero-nulling resistor |
| `fujis::size opamp -comp indirect_series -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m` | a sizing of `opamp_ifc` from the tables, judged at the specification's three corners, twelve crossings and both input levels. Options `-vdd`, `-vcm`, `-gain`, `-gm` (gain margin target, default 10 dB, never under 6 dB), `-margin` (default 0.2), `-yield`, `-passes` (search passes, 0 to judge only), `-start` (a sizing file; without it the sizer starts from the tables), `-study` (corners judged but not aimed at), `-bounds_only` (1 to stop after the bounds), `-jobs` and `-name` (writes `designs/NAME/sizing.tcl`) |
| `fujis::family` | every specification of `tests/cases/fujis/family/` sized and judged on the benches, with the table written into this guide; options `-jobs`, `-cases`, `-guide` and `-only` (a list of case names run again, the others read from the last run) |
| `fujis::mismatch` | the Pelgrom coefficient of each device from σ(VGS) at `-sizes` (default 2/2, 4/4 and 8/8), with `-samples` per size (default 1000), `-seed` (default 1) and `-current` (default 2 µA), written to `build/mismatch/CORNER/pelgrom.tsv` |

Each corner runs at the specification's temperature (tt at 27 °C, ss at −40 °C, ff at 125 °C) unless you give `-temp`. PMOS tables are given in magnitudes. A lookup outside a table is an error, never an extrapolation: a length without a table, a VDS or target beyond the sweep, a corner that has not been built, an unknown device or a kit other than sky130A.

Every ngspice run of the package gets its own folder under `build/run/`, one thread and the kit's `spinit` settings. A run that prints an error, misses a value or prints a non-finite one raises an error that names the deck, the corner and the first error line. The package reads and writes every text file as UTF-8 (`fujis::read_text` and `fujis::write_text`), so it gives the same results in a shell without a locale.

`make tables` builds the project's set (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` and `pfet_01v8_lvt` at L = 0.5, 1, 2, 4 and 8 µm, W = 5 µm) at tt, ss and ff. `make mismatch` runs the mismatch step at tt for the same four devices and fails when a coefficient is more than 25% from the kit's matching constant, or when the coefficient at the largest size is more than 12% from the constant times the threshold sensitivity that the step measures.

Every built file goes under `build/`. After you change `designs/opamp_ifc/sizing.tcl`, run `tclsh tcl/netlist.tcl opamp_ifc` to write the schematic netlist again and `fujis::emit -xschem opamp_ifc -cace opamp_ifc.yaml` to write the xschem views and the CACE datasheet again. Copy `build/lef/opamp_ifc.lef` to `lef/` when the layout has changed, because `signoff` holds the committed LEF equal to the built one.

## Sizer

`fujis::size` holds these design rules, each with its limit and the target that `-margin` sets: DC gain, unity-gain frequency, the least phase margin over all crossings, a single 0 dB crossing, the gain margin, Cc at the high cap corner, σ(Vos), the follower's systematic offset, `n1` within 10 mV of `d1` at tt, the supply current, and every device in its region with 50 mV above VDSAT. For each sizing it writes one deck per corner and input level, runs them in parallel, fills `fujis::model` from the measured node admittances, and, for the sizing it returns, runs 40 followers in one mismatch netlist at tt for σ(Vos).

### Bounds before any run of a sizing

Before it sizes anything, the sizer checks the specification against bounds that it computes from the tables, the MIM constants and the reference's table. Each bound uses a first-order relation at its most favourable, so a specification that a bound refuses is out of reach by the hand relations a designer would check. They are not a proof over every sizing: the equivalent second pole fun·tan(pm) stands for a non-dominant pair that may be complex. A refusal takes about half a second (`-bounds_only 1` stops there), and its message names the limit, the bound, the corner and how the bound was found.

| Bound | Relation | Refuses when |
|---|---|---|
| Least Cc | the non-dominant pole must reach the equivalent second pole fun·tan(pm). f2 never exceeds fT·Cc/CL, because C1 holds at least the second stage's gate capacitance gm2/(2π·fT), with fT the largest that `nfet_01v8_lvt` reaches at the corner | the least Cc is over the largest Cc that `-cc_max` allows at that corner's capacitor corner |
| Least amplifier current, at each corner | side current of at least 2π·fun·Cc/(gm/ID)max for gm1, and, for the indirect design, 2π·fun·tan(pm)·Cc/(gm/ID)max for the buffer (f3 = gmc/2πCc). gm2 of at least 2π·fun·tan(pm)·CL for the Miller design (f2 under gm2/2πCL), and for the indirect design the gm2 that puts f2 = gm2·Cc/(2π·CL·C1) at fun·tan(pm), with C1 the stage's gate capacitance plus the pair's gate-drain capacitance at the area that σ(Vos) asks. The sizer minimises the sum over Cc, from the least Cc to the largest | — |
| Supply current at ff 125 °C | the reference's own current there, plus each corner's least amplifier current scaled by the reference's spread from that corner to ff 125 °C, which is its unit current at ff 125 °C over its unit current at the corner | the largest of these is over `-itotal` |

The reference's table (`build/tables/CORNER_TEMP/reference_resRES_vddVDD.tsv`) holds the current of one `pfet_01v8` 8/2 unit and the reference's own supply current at each of the specification's corners. The sizer writes it once, from one operating point of the fixed reference per corner (three ngspice runs of about a second), the first time it is missing, as it builds the gm/ID tables. In the table written on 2026-12-26 the committed reference gives 3.07 µA a unit at tt, 2.24 µA at ss −40 °C and 4.51 µA at ff 125 °C, and 14.2 µA, 10.7 µA and 20.4 µA of the reference's own current, so a branch draws 2.01 times its ss −40 °C current at ff 125 °C.

These bounds are loose for the indirect design at light loads: the default specification's bound is 22.0 µA against its 200 µA (run on 2026-12-26). They refuse a specification far out of reach (300 MHz with 50 µA needs at least 134 µA, test `bounds-kit-far`) and a heavy, fast load on a small budget, as in the family below. The tests `bounds-*` check each bound against hand figures, just inside and just past its limit.

### First cut

Without `-start` the sizer sizes from the tables, choosing Cc, the pair's length and gm/ID, the side current and the second stage together:

| Step | Rule |
|---|---|
| Cc | the largest square `cap_mim_m3_1` whose capacitance at the high cap corner, with 3% for wiring, stays under the Cc target |
| gm1 | 2π · fun target · Cc |
| Side current | the buffer's: gmc = 1.7·tan(pm target)·gm1 puts fz = gmc/2πCc 1.7 times over the equivalent second pole, at 0.85 of the largest gm/ID of the short top device (24 for `nfet_01v8_lvt` at tt). The default specification's earlier first cut took gmc = 3·gm1 at gm/ID 24, which these relations give at its 60° target. At least one unit of the reference a side |
| Pair | at each length, the width that gives gm1 at the side current, widened to the area that keeps half of the σ(Vos) variance at the limit and to gm/ID 6 at most, for the tail's headroom. Where no width reaches gm1, the pair at its area takes the current that does. The sizer keeps the lengths within 2% of the least side current and, among those whose right-half-plane zero gm/cdg lies 5 times over fun, the least excess of gm over gm1 and then the longest length, for the pair's output resistance; where no zero lies that high, the highest zero |
| Tail | the side current in units of the reference's unit current at tt, from the reference's table |
| Mirror top | units of 20/0.5, the layout's row of top devices, at the top's gm/ID |
| Second stage | gm2 = 2π·CL·1.9·fun·tan(pm target), with fun the larger of its target and the pair's own gm/2πCc: the exact non-dominant pair sat at 0.8·gm2/2πCL at tt and 0.4 V in the sizer's evaluation of the sizing that the sizer wrote (30.8 MHz against 38.8 MHz, run on 2026-12-26), and at 0.77 in its evaluation of the committed sizing, whose three values set by hand raise gm2 (33.0 MHz against 42.9 MHz, the evaluation run of the `opamp_ifc` guide), so 1.9 leaves it about 1.5 times over the equivalent pole. It replaces the 4.5 load units a tail unit of the default specification. The stage is `nfet_01v8_lvt` units of 16.5/0.5 at the level of `d1`, with at most the load units that nine tenths of `-itotal` leave at ff 125 °C beside the reference and the tail |

### Search

The search aims at the specification's three corners, with σ(Vos) from the Pelgrom coefficients. Each pass tries, in one batch of ngspice runs, the moves that buy the rules short of their targets, the rule furthest from its target first: more second-stage current (load and stage units together) or a larger Cc for the phase margin, more tail and mirror-top units for the unity-gain frequency, fewer load and stage units for the supply current, a longer pair for the gain, more pair units for σ(Vos), and so on. When two moves on different knobs each lower the cost, it tries them together. When no directed move helps, it tries every single step of every knob in one batch. A knob whose value the first cut set off the knob's list moves like any other: a width or length steps to the list's next value, and a count, such as 36 load units against a list of 4 to 24, steps to the list's next value or by an eighth of itself, whichever is nearer (36 steps to 31 or 41).

After the search the sizer judges every corner it aims at, with the crossings and the mismatch run. A crossing that misses a limit joins the search's corners, and the mismatch run scales the coefficients' σ, for at most three rounds within `-passes` (default 8). It then judges the study corners of `-study` (default fs 125 °C, and ff 125 °C with the high resistor and capacitor corner), which it reports but does not chase. It prints each rule's worst case, the rules that bind, the limits that each study corner misses, and the input capacitance and output resistance at tt. It refuses a specification whose limit of DC gain, unity-gain frequency, phase margin, Cc, σ(Vos) or supply current its best sizing still misses at the specification's own corners, naming the limit, the best value and the corner, and writes nothing then.

Its result is a dict: `sizing` (every device, capacitor and resistor), `judged` and `binding`, `study`, `cases` (every figure at every corner and level) and `predictions` (at every corner and level: fz, f1, f2 full and approximate, f3, the dominant pole, fn and Q or the real poles, the share, fun, phase and gain margins, DC gain, offset, supply current, the tail, side, second-stage and reference currents, the input capacitance and the output resistance).

On this machine one evaluation deck took 3.1 s on 2026-12-26, and the same deck without its six AC drives 0.8 s, because ngspice finds the operating point again before each AC analysis. A deck with one copy of the block for each driven node in a single AC analysis gave the same admittances within 1e-4 but took 4.8 s, so the sizer keeps the six analyses. The two mismatch runs of 40 followers, one a level, took 33 s side by side, and run only for the sizing a round returns. The time of each family case is in the table below. In the family run of 2026-12-26 the default specification took 452 s to size with seven jobs, against the 5 minutes aimed at: 386 s of search in eight passes (31 s to 53 s for a pass of directed moves, 117 s for the one pass that fell back to every single step) and 66 s for the judgement of the 13 corners with the mismatch run and the two study corners. Its benches took 55 s more.

| Part of a sizing | Where it runs now | What could be cheaper |
|---|---|---|
| Crossings and the mismatch run | only on the sizing each round returns | — |
| Trials of the search | all six cases of the three corners, every move of a pass in one batch | trials at the cases that are worst for a rule short of its target; the exact model, moved by the tables, between ngspice runs |
| Passes that fall back to every single step | when no directed move helps | stop when every limit holds with its target and the cost falls by under a tenth in a pass |

`make size` runs the command named in the header of `designs/opamp_ifc/sizing.tcl`, `designs/opamp_miller/sizing.tcl` and `designs/ptat_core/sizing.tcl` again and fails when an output differs from the committed file. The first two files were written by the sizer before its bounds, first cut and search were rewritten, and three values of the `opamp_ifc` sizing were then set by hand for the follower's own loop (row pm_loop), so `make size` no longer writes them again; see the family's `default` case for what the present sizer gives. The third wrote its committed file again in under two minutes on 2026-12-26.

With `-comp miller_rz` the sizer sizes `opamp_miller` (topology in `designs/opamp_miller/topology.tcl`): Cc from `out` to node 1 through Rz, a `res_high_po_0p35`, and an unsplit mirror. The first cut takes Cc, gm1, the tail and the pair as above, starts the mirror at gm/ID 12 and the shortest length whose area keeps half of the σ(Vos) variance at the limit (referred to the input by gm_mirror/gm1), or the longest length widened to that area, sets the second stage at the mirror's gate level with the gm2 rule above, and starts Rz at (1 + CL/Cc)/gm2 with a length from R0 + ρL of the resistor, which one ngspice run at tt measures. The search moves the mirror's length, width and units, and Rz's length, in place of the split mirror's knobs. `fujis::model::fill_miller` maps the node admittances onto `-comp miller_rz`, whose parameters add `c_z`, the capacitance of the node between Rz and Cc.

### Family of specifications

`make family` sizes each specification in `tests/cases/fujis/family/` with seven jobs and judges each sizing with the project's own `ac`, `dc`, `offset`, `cc` and `sigma` benches on the sizing's netlist at the three corners and both input levels (σ(Vos) from 40 samples at tt). A case ends as expected when it gives a sizing that meets every limit, or, where it expects a refusal, when the bounds refuse it. Any other end is a listed miss. `make family` is not part of CI. The tests run every case's bounds, one case out of reach through the family's run, and the committed `opamp_ifc` sizing through the family's judgement. The table is written by `make family` from the run it names, and each time is the wall time of that case, sizing and benches.

<!-- family table: written by make family from its run; do not edit -->
| Case | Specification | Result | gain | ugf | pm | gm | idd | offset | cc | sigma | Time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| default | `-cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m` | sized, meets every limit | 68.07 | 10.6 | 58.95 | 9.085 | 138 | 0.3109 | 0.7423 | 1.451 | 507 s |
| far_miller | `-comp miller_rz -cl 20p -gbw 30Meg -pm 70 -itotal 50u -sigma_vos 2m` | refused by its bounds: fujis::size: the specification is out of reach by its bounds: idd needs at least 0.0005088 A at ss_cold against its limit 5e-05 A; at ss_cold the tail needs at least 9.572e-07 A and the second stage 0.0002418 A (Cc 8.975e-14 F, gm1 and gmc at gm/ID 35.35 and 42.84, gm2 0.01036 S); the reference's spread of 2.012 to ff_hot and its own 2.035e-05 A there give 0.0005088 A at ff_hot |  |  |  |  |  |  |  |  | 0 s |
| far_precise | `-cl 20p -gbw 30Meg -pm 70 -itotal 50u -sigma_vos 0.5m` | refused by its bounds: fujis::size: the specification is out of reach by its bounds: idd needs at least 0.00011 A at ff_hot against its limit 5e-05 A; at ff_hot the tail needs at least 2.985e-05 A and the second stage 5.98e-05 A (Cc 7.136e-13 F, gm1 and gmc at gm/ID 17.84 and 24.76, gm2 0.001481 S); the reference's spread of 1.000 to ff_hot and its own 2.035e-05 A there give 0.00011 A at ff_hot |  |  |  |  |  |  |  |  | 0 s |
| fast_generous | `-cl 5p -gbw 30Meg -pm 45 -itotal 500u -sigma_vos 3m` | refused by the search (listed miss): fujis::size: the specification is out of reach: ugf reaches 2.203e+07 at ss_cold vcm=0.7 against its limit 3e+07 |  |  |  |  |  |  |  |  | 667 s |
| heavy | `-cl 10p -gbw 10Meg -pm 60 -itotal 300u -sigma_vos 1m` | refused by the search (listed miss): fujis::size: the specification is out of reach: gain reaches 63.06 at ff_hot vcm=0.4 against its limit 65 |  |  |  |  |  |  |  |  | 1494 s |
| heavy_slow | `-cl 20p -gbw 2Meg -pm 70 -itotal 100u -sigma_vos 2m` | refused by the search (listed miss): fujis::size: the specification is out of reach: pm reaches 51.22 at ff_hot vcm=0.7 against its limit 70 |  |  |  |  |  |  |  |  | 359 s |
| light_fast | `-cl 2p -gbw 20Meg -pm 50 -itotal 150u -sigma_vos 3m` | sized, meets every limit | 66.28 | 23.92 | 60.72 | 8.674 | 110.8 | 0.4137 | 0.8259 | 1.899 | 600 s |
| light_slow | `-cl 1p -gbw 2Meg -pm 60 -itotal 50u -sigma_vos 5m` | sized, meets every limit | 69.54 | 6.953 | 71.26 | 10.86 | 38.41 | 0.1156 | 0.7423 | 2.751 | 136 s |
| precise | `-cl 5p -gbw 5Meg -pm 60 -itotal 100u -sigma_vos 0.5m` | refused by the search (listed miss): fujis::size: the specification is out of reach: gain reaches 63.71 at ff_hot vcm=0.4 against its limit 65 |  |  |  |  |  |  |  |  | 1771 s |
<!-- end of family table -->

In the family run of 2026-12-26 the default, the two light loads and both cases out of reach ended as expected. The two bound refusals took under a second each. `light_slow`, `fast_generous`, `heavy` and `heavy_slow` were sized again after the last change to the search's steps. `default` and `light_fast` were not, because each count they stepped lay on its list or one unit from its list's next value, where the old and new steps give the same value. `precise` was started again as well, but that run was stopped after five of its eight passes (30 minutes, with a CI run sharing the machine), so its row is the run before the change, whose search stepped its 138 pair units down to the list's 16. Four cases are listed misses (`tests:family-*` in `signoff/pending`):

| Case | What stopped it |
|---|---|
| `fast_generous` | eight passes were not enough: the three corners came near their limits, but the crossings kept a gain margin under 1 dB |
| `heavy` | the pair area that 1 mV asks runs in weak inversion at the buffer's current and gives 2.4 times gm1, so the second stage is sized for 28.5 MHz and the budget caps it |
| `heavy_slow` | one reference unit a side at gm/ID 6 puts fun at 4.4 MHz or more with the largest Cc, and 70° into 20 pF at that fun asks more second-stage current than 100 µA leaves |
| `precise` | the pair that 0.5 mV asks (138 units) gives the same weak-inversion excess of gm, and its decks are the slowest of the family; in the run of the table the search also stepped the pair from 138 units to 16, which the present steps do not |

In every miss the search also took Cc to 1.007 pF at ss −40 °C, over its 1 pF limit, because its cost trades a small excess over one limit for a larger gain in phase margin. The refusal then names the limit that the best sizing still misses.

## PTAT core sizer

`fujis::size ptat -ratio 8 -res res_xhigh_po_0p35 -ibranch 12u -amp opamp_ifc` sizes `ptat_core` around the committed amplifier. The branch current you give is the current at tt and 27 °C. The sizer builds its own tables of `nfet_01v8` and `pfet_01v8` under `build/tables/ptat` at tt, ss and ff, each at −40 °C, 27 °C and 125 °C with 2 mV steps of VGS, and measures the resistor's units at every corner and temperature in one ngspice run per corner.

| Step | Rule |
|---|---|
| Diode units | `md1` is k² units and `md8` ratio·k² units of 40/2, so that the 1 + ratio units a step fill a square array with `md1` at its centre. The sizer takes the largest k whose forced nodes stay between `-node_min` (0.45 V) and `-node_max` (0.7 V) at every corner and temperature |
| Resistor | `-resistor_units` (2) parallel units whose resistance at tt, 27 °C is the diodes' ΔVGS at `-ibranch` over `-ibranch` |
| Mirror | the number of `pfet_01v8` 4/2 units whose gm/ID at tt lies nearest `-mirror_gmid` (7), so that the loop's feedback factor gm_p·R is near 0.55 and not the (n_n/n_p)·ln 8 of a weak-inversion mirror |
| Start-up | `msn`, a copy of `md1` gated by `a`, pulls `st` down against `msp` (0.42/8) once the core runs, and `mss` (1/1) lifts `a` while `st` is high |
| Junction on `b` | `mjb` (1/1, off) puts an n+ junction on `b`, the one core node without one, so that ngspice can't settle the core with `b` tens of volts below `vss` |

At every corner and at −40 °C, 27 °C and 125 °C the sizer solves ΔVGS(I) = I·R from its tables and reports the branch current, the PTAT voltage, the forced-node level, the mirror's gate level (the amplifier's output level), gm_p and the feedback factor F0 = gm_p·R, and the slope of the PTAT voltage from −40 °C to 125 °C at tt. It then judges the amplifier's committed sizing at the same corners (`fujis::size opamp -start ... -passes 0`, about 40 s) and predicts the core's loop at each corner's own temperature from the amplifier's DC gain, dominant pole, zero, input capacitance and output resistance, the gate line's capacitance and both branch impedances. It refuses a ratio without a square array, a resistor or amplifier that the kit or project does not hold, a value out of range, a set of nodes that no k holds, a gate line under `-gate_min` (0.3 V) and a predicted margin under `-pm` (45°), and reports a margin under `-pm_target` (60°). `-name ptat_core` writes `designs/ptat_core/sizing.tcl`, and `make size` runs its command again.

Its result is a dict: `sizing`, `choice` (diode units, resistor length and mirror units), `predictions` (corner, then temperature), `levels` (the lowest and highest node and the lowest gate level, with their places), `loops` (at each corner: DC loop gain, crossing, margins, F0, the node poles of `a` and `c` and the gate line's pole) and `slope_v_per_k`.

## Verification against ngspice

`fujis::verify opamp_ifc ?-extracted? ?-corners {tt ss_cold ff_hot}?` recomputes every prediction of `fujis::size` from the schematic's operating point and compares it with ngspice, at each corner and input level. `make verify` runs it on the schematic and on the netlist that `signoff run` extracted (`build/signoff/opamp_ifc/netlists/opamp_ifc.spice`, or `-netlist PATH`), and `make check` runs `make verify` after the sign-off.

| Figure | Predicted by | Simulated as |
|---|---|---|
| `dc_gain`, `fun_hz`, `pm_deg`, `gm_db` | the exact model | the open-loop AC response of the ac bench's circuit, the least phase margin over every crossing |
| `fun_closed_hz`, `f1_closed_hz` | gm1/(2π Cc) and 1/(2π gm2 R1 R2 Cc) | the last 0 dB crossing and the −3 dB point |
| `f1_hz`, `fit_f1_hz` | the dominant root of the exact model | the −3 dB point, and the dominant pole of the fit |
| `fn_hz`, `q` | the fit of the model's response | the fit of the simulated response, both up to four times the predicted fun |
| `f2f3_hz` (indirect) | √(f2·f3) of the closed forms | fn of the fit |
| `f2_hz` (Miller) | the full closed form of f2 | the lower real pole of the fit, or fn |
| `gmc_s` (indirect) | gm_top + gmb_top + g_triode | the current that an AC source drives into `inj` at 1 kHz, with `n1` and `d1` held |
| `cc_f` | Cc from the node admittances | the `cc` bench of the block |
| `fz_hz` (indirect) | gmc/(2π Cc) | the measured gmc over 2π times the measured Cc |

The fit is one real pole, one real zero and a complex pair. On this circuit the exact model has two real poles near 11 MHz and 25 MHz and a zero pair near 20 MHz besides its complex pair, which the fitted form can't hold. The fitted pair is therefore compared with the same fit of the model's own response in the same band, and not with the exact pair. The paper's f2 alone is not a pole of `opamp_ifc`, where f2 and f3 form the pair, so √(f2·f3) is compared with fn. Every ratio must lie within 1.5 either way. A change of sign counts as the worst possible ratio.

Each transistor of the netlist is found by its nets (drain and source in either order, gate, body and model), because `signoff` renumbers devices in the extracted netlist. Dummies (drain, gate and source on one net) are skipped, and a transistor that matches no device, or a device without one, fails. On the schematic VDS and VDSAT of every transistor are read from the operating point. On the extracted netlist VDS comes from the node voltages and VDSAT from the schematic's operating point. A triode device needs VDS under VDSAT, and every other device VDS at least 50 mV over VDSAT, as in the sizer.

`fujis::verify` prints the table and one line for each device at its transistor of least margin, returns a dict (`rows`, `regions`, `worst`, `failed`, `failed_regions`), and fails naming the worst ratio and the worst region. A fit that does not converge, a missing net, a failed run or a garbled AC file fails too.

## Schematic, symbol, testbenches and CACE

`fujis::emit -xschem opamp_ifc -cace opamp_ifc.yaml` writes the designer's views of the committed sizing, each marked as generated with its command and sizing. It refuses a sizing that names a device the topology does not hold, or lacks one of a device's sizes, and then writes nothing.

| File | Contents |
|---|---|
| `designs/opamp_ifc/xschem/opamp_ifc.sch` | the block with the kit's xschem symbols, one symbol for each device of the sizing with its units as `mult`, in groups (input pair and tail, split mirror with `inj`, compensation, second stage, reference, start-up), and a net label on every pin |
| `designs/opamp_ifc/xschem/opamp_ifc.sym` | the block's symbol, pins in the order `inp inn out vdd vss` |
| `designs/opamp_ifc/xschem/tb_ac.sch`, `tb_dc.sch`, `tb_tran.sch` | testbenches around the symbol, with the kit's models from `$::SKYWATER_MODELS` and an ngspice control block, to open and run in xschem |
| `designs/opamp_ifc/xschem/xschemrc` | the kit's xschem set-up with this folder on the library path (not generated) |
| `designs/opamp_ifc/cace/opamp_ifc.yaml` | the CACE datasheet (CACE 2.13.0, format 5.2): pins, conditions (1.8 V, 5 pF, vcm 0.4 V and 0.7 V), the corners tt, ss_cold and ff_hot, and every row of the specification with its limit, the stretch rows with `fail: false` |
| `designs/opamp_ifc/cace/templates/*.sch` | CACE's testbench for each row: the corner, the block and the project's own bench deck from `designs/opamp_ifc/benches/` |
| `designs/opamp_ifc/benches/sigma.sp` | 40 followers in one mismatch run at tt, whose spread is σ(Vos) |

`make xschem` (part of `make layout`) writes the views again under `build/emit/` and fails when they differ from the committed ones, then netlists the schematic and the testbenches with xschem into `build/xschem/`. xschem's netlist of the schematic, `build/xschem/opamp_ifc.spice`, is the schematic that `signoff` compares the layout with in LVS. The test `emit-netgen` matches it with the netlist writer's `designs/opamp_ifc/opamp_ifc.spice` in netgen.

`make cace` (`fujis::cace`, part of `make check`) runs the CACE datasheet at tt on the schematic with CACE (`build/venv/bin/cace`, which `.ci/run` installs, or `cace` on `PATH`). It writes the corner files and the ngspice start-up file that the templates include under `build/cace/`, judges CACE's figures again against the datasheet's limits, and writes `build/cace/summary.md`, whose first line after the title names the path taken. When CACE is absent, or fails, or writes a summary that can't be read, the same benches run as plain ngspice control scripts on xschem's netlist, and the summary says so. A CACE run that failed is reported as a failure even when the ngspice path passes. Area is measured by `signoff` on the layout, so CACE skips it on the schematic.

## Small-signal model

`fujis::model` takes a dict of small-signal values, and each value may carry a SPICE suffix (`5p`, `10Meg`).

| Parameter | Meaning |
|---|---|
| `gm1`, `cgg`, `cgd` | transconductance of one input device, its gate-source capacitance, and the transcapacitance from its gate-source voltage into its drain |
| `c_tail` | capacitance of the pair's common source to ground, the n-well included |
| `r1`, `c1` | resistance and capacitance of the first-stage output `n1` |
| `gm_top`, `gmb_top`, `cgd_top` | gate and body transconductance of the mirror's top output device, and its gate-drain transcapacitance into `n1` |
| `g_triode`, `c_inj`, `c_mirror_inj` | conductance of the triode device, capacitance of the injection node, and the capacitance between it and the mirror node |
| `gm_mirror`, `c_mirror` | conductance and capacitance of the mirror's diode node `d1` |
| `gm2`, `cgd2`, `r2`, `cl`, `cc` | second stage and its gate-drain capacitance between `n1` and `out`, output resistance, load and compensation capacitor |
| `rz`, `c_z` | zero-nulling resistor, and the capacitance of the node between it and Cc, for `-comp miller_rz` only |

The nodal model holds `n1`, the injection node, `d1`, `out` and the tail. The paper's Fig. 4 leaves out the last three, and on `opamp_ifc` the tail and the two transcapacitances decide the gain margin: without them the model gave 21 dB, against 2.6 dB in the ac bench. Equation (1) of the paper is printed with the sign of positive feedback. The model uses the sign that makes the loop negative, and `-comp paper` with the printed sign comes out unstable in the tests.

The `smallsignal` study bench measures every parameter on the extracted block by driving one node at a time through a large capacitor, and `fujis::model::fill` maps its figures onto the dict. For the first cut at tt with the inputs at 0.55 V (`signoff sim signoff/opamp_ifc.toml ac smallsignal --corner tt --at vcm=0.55 --at cload=5p`, kept as `tests/cases/opamp_ifc/smallsignal_tt.txt`), the model and the ac bench agree as follows. The test `model-block-tt` makes the same comparison on the present block in every run.

| Figure | Model | ac bench | Ratio |
|---|---|---|---|
| DC gain | 80.73 dB | 80.71 dB | 1.00 |
| Unity-gain frequency | 11.39 MHz | 11.51 MHz | 0.99 |
| Phase margin | 69.3° | 68.2° | 1.02 |
| Gain margin | 3.23 dB | 2.60 dB | 0.93 in gain |
| Non-dominant pair | 31.4 MHz, Q 1.34 | | |

## Pelgrom coefficients

The mismatch step places 1000 diode-connected devices of each size in a `tt_mm` netlist of their own type, biased at 2 µA each, and fits σ(VGS) = A_VT/√(WL) of a single device. A second run at tt shifts each device's threshold parameter by 10 mV and measures how far |VGS| moves, at 8/8. The figures below come from `make mismatch` on 2026-12-25 (seed 1).

| Device | Fitted A_VT | Kit constant | Ratio | Threshold sensitivity | A_VT at 8/8 | Kit × sensitivity |
|---|---|---|---|---|---|---|
| `nfet_01v8` | 3.56 mV·µm | 3.356 mV·µm | 1.06 | 1.000 | 3.30 mV·µm | 3.36 mV·µm |
| `nfet_01v8_lvt` | 5.37 mV·µm | 5.456 mV·µm | 0.98 | 0.991 | 5.41 mV·µm | 5.41 mV·µm |
| `pfet_01v8` | 6.07 mV·µm | 5.856 mV·µm | 1.04 | 1.022 | 5.91 mV·µm | 5.99 mV·µm |
| `pfet_01v8_lvt` | 8.33 mV·µm | 10.89 mV·µm | 0.77 | 0.770 | 8.40 mV·µm | 8.39 mV·µm |

The kit's constants are per device, so σ(ΔVT) of a pair is the constant times √(2/WL). `pfet_01v8_lvt` comes out 23% under its constant because its |VGS| moves by only 0.77 of a threshold shift, so you should size the pair from the fitted value and not from the constant. Because that ratio sits close to the 25% bound, the step runs 1000 samples of each size, which puts the spread of the fitted ratio near 0.01. `nfet_01v8` multiplies its mismatch term by the same geometry factor as its threshold (1.13 at 2/2), so its small devices scatter more than 1/√(WL) predicts.

## Benchmark

The table set is timed against one bare model load of the combined library at tt, on this machine (8 cores, one thread a run).

| Run | Bare model load | Project table set, 3 corners | Ratio |
|---|---|---|---|
| `make tables`, 2026-12-25, three devices | 3.8 s | 11.6 s | 3.1 |
| `make tables`, 2026-12-25, three devices, again | 4.1 s | 12.3 s | 3.0 |
| `make tables`, 2026-12-25, four devices | 3.7 s | 8.1 s | 2.2 |
| `make tables`, 2026-12-25, four devices, again | 2.0 s | 8.0 s | 3.9 |

The bare load itself varies from 2 s to 4 s between runs on this machine, which moves the ratio more than the table set does. A ratio near three shows that each corner loads the models once, with every device, length and VDS sweep in the same process.

## Behavioural model and datasheet

`models/opamp_ifc.va` is a Verilog-A model of the block (not generated): DC gain, a dominant pole, one real zero and a pair, the input offset, slew limits on each edge, the output swing and the supply current. OpenVAF compiles it (`openvaf models/opamp_ifc.va -o build/osdi/opamp_ifc.osdi`), and ngspice loads it with `pre_osdi` in a `.control` block before the netlist. `models/opamp_ifc_tt.spice` holds its parameters at tt, written by `tclsh tcl/make.tcl vamodel opamp_ifc` from the last signoff run: the gain, zero and pair frequency from a fit of the extracted block's open loop, the dominant pole and Q moved onto its unity-gain frequency and phase margin, the offset and supply current from the signoff run, the swing from a DC run and the slew limits from the steepest slope of each edge of the `tran` bench.

| Figure at tt, inputs 0.4 V (test `vamodel.test` on the sign-off run of 2026-12-26) | Model | Extracted block |
|---|---|---|
| DC gain | 4980.6 | 4980.4 |
| Unity-gain frequency | 11.263 MHz | 11.263 MHz |
| Phase margin | 70.09° | 70.11° |
| Supply current | 88.56 µA | 88.56 µA |
| Slew, rising / falling (20% to 80%) | 6.41 / 7.06 V/µs | 9.01 / 7.70 V/µs |
| Settling (`tran` bench) | 299 ns | 531 ns |

The model's step is linear once its slew limit lets go, so its rising edge is slower than the block's, which overshoots by 120 mV and keeps its full slope to the 80% point. It has no bias line either, whose recovery sets the block's settling (tests `va-step-slew` and `va-step-settling`, listed misses).

`make datasheet` (`tclsh tcl/make.tcl datasheet opamp_ifc`, which runs `fujis::datasheet`) writes `doc/opamp_ifc_datasheet.md` and its pictures in `doc/opamp_ifc_datasheet/` from the last signoff run's `report.json` and `spec/values.csv`. The Bode plots, the step response and the model table are simulated on that run's extracted netlist, the layout is drawn by KLayout (`layout/picture.py`) and the symbol by xschem. You need a finished `signoff run` first. Figures are printed with an SI prefix and their unit (12.3 MHz, 0.7334 pF) and never with an exponent. The test `datasheet-current` writes the datasheet again and compares it with the committed one.

## Layout check

`make layout-check` (part of `make check`) runs `layout/check.tcl` in Magic on `build/gds/opamp_ifc.gds`, because `signoff` drops shorted dummies in LVS and does not judge a guard ring. It flattens and extracts the cell, finds the input pair as the transistors gated by `inp` or `inn` on its tail (the node that most of them share, with both inputs on it), fails every other transistor gated by `inp` or `inn` as a stray named with its place and source node, finds the mirror by its gates on the drain node of the `inn` side, and checks:

| Item | Rule |
|---|---|
| Dummies | each row of the pair and of the mirror ends on both sides in a transistor of the row's cell whose gate, drain and source are all on `tail` (pair) or `vss` (mirror) |
| Common centroid | the gate-area centroids of the `inp` and `inn` transistors lie within 0.1 µm of each other |
| Guard ring | a P+ ring encloses the matched rows: the first P+ strip outside them on each side that runs along them is followed from corner to corner in 0.1 µm steps, and each side holds a contact |

It prints what it found, fails with the row, side and coordinate of what is missing, and fails when the GDS or the cell is missing or a step stops. You give another GDS, cell or work folder with `CHECK_GDS`, `CHECK_CELL` and `CHECK_DIR`. The tests damage copies of the built GDS with `tests/cases/opamp_ifc/layout_edit.tcl`.
