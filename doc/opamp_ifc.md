# opamp_ifc user guide

`opamp_ifc` is a two-stage amplifier with indirect feedback compensation and its own bias reference. You use it to force the two branch nodes of the PTAT core to the same voltage, so it holds its rows with the inputs anywhere from 0.4 V to 0.7 V and a 5 pF load.

| Port | Direction | Description |
|---|---|---|
| `inp` | input | non-inverting input |
| `inn` | input | inverting input |
| `out` | output | amplifier output, drives up to 5 pF |
| `vdd` | supply | 1.8 V |
| `vss` | supply | ground and substrate |

## Circuit

The input pair m1 and m2 is `pfet_01v8_lvt` in its own n-well tied to the common source `tail`. Its load is a split-length mirror of `nfet_01v8_lvt`. On each side a top device in saturation (m3t, m4t) sits on a bottom device of the same width in triode (m3b, m4b). Cc (`cap_mim_m3_1`, top plate on `inj`) runs from `out` to `inj`, the node between m4t and m4b, and the current it feeds there reaches the first-stage output `n1` through m4t. The second stage is the common-source `nfet_01v8_lvt` m6 with the `pfet_01v8` current source m7.

The reference is a beta multiplier (mna, mnb with K = 4, rref) whose PMOS mirror mpa and mpb is driven by a regulating amplifier (mra, mrb on `pfet_01v8_lvt`, mrm, mro). The amplifier holds `nb` at the voltage of `na`, so the two NMOS devices and the two PMOS devices see equal drain voltages. Its output `vbp` is the bias line of every PMOS current source. The Miller capacitor cm (`cap_mim_m3_1`, 18 µm by 18 µm) from `nb` to `vbp` compensates the regulation loop. The start-up branch msp, msn and mss pulls `vbp` low until `na` rises, and then turns off.

The mirror devices are `nfet_01v8_lvt` rather than `nfet_01v8`. At ff_hot with the inputs at 0.4 V the pair's drains must stay below about vcm + |VTH,p| = 0.4 V + 0.16 V, and an `nfet_01v8` top device alone takes about 0.5 V there.

## Layout

`designs/opamp_ifc/layout.tcl` draws the block in Magic as a stack of rows, from the bottom: the guard ring's lower side, three rows of the input pair (ABBA, BAAB, ABBA), the top mirror devices m3t and m4t in two rows (ABBA over BAAB), the bottom devices m3b and m4b in one row (BAAB), the ring's upper side, then the second stage, the load and tail sources, the reference, its resistor and the two capacitors. Every row of the pair and of the mirror ends on both sides in a dummy of its own cell, tied to `tail` (pair) or `vss` (mirror). The P+ ring around the pair and the mirror is tied to `vss` through via1 on each of its four sides: on the left and right sides by the `vss` track between the first two mirror rows, and on the lower and upper sides by the `vss` trunk, which crosses both. `fillblock` covers the ring and what it guards, so that chip fill stays off the matched devices. `layout/check.tcl` checks the ring, the dummies and the pair's centroid on every build.

The trunk of `vdd`, which has no track between the ring's sides, runs outside the ring. The bounding box is 42.72 µm by 200.43 µm, 8,563 µm². The couplings of the nets that set the margins, as sums of the extracted netlist's capacitors between two nets (sign-off run):

| Net | To `vss` | To other nets, over 1 fF | Total |
|---|---|---|---|
| `tail` | 88.3 fF | `d1` 11.0, `inn` 10.6, `inp` 10.4, `n1` 7.2, `vdd` 7.1, `vbp` 4.9 fF | 141.1 fF |
| `d1` | 24.6 fF | `x1` 21.2, `inj` 20.1, `tail` 11.0, `n1` 10.6, `inn` 4.5 fF | 92.8 fF |
| `n1` | 16.5 fF | `inj` 16.5, `d1` 10.6, `tail` 7.2, `out` 6.2, `x1` 5.3, `inp` 3.1, `vdd` 1.2 fF | 67.5 fF |
| `inj` | 15.0 fF | `out` 42.9 (besides Cc), `d1` 20.1, `n1` 16.5, `nr` 2.9, `vbp` 1.7, `x1` 1.5 fF | 102.7 fF |
| `out` | 44.7 fF | `inj` 42.9, `vdd` 33.0, `vbp` 14.8, `n1` 6.2, `nm` 1.3, `nb` 1.1 fF | 145.2 fF |

Most of the capacitance from `tail` to `vss` is the pair's own n-well, which the architecture ties to the common source: 658 µm² of well at the 0.12 fF/µm² of Magic's extraction rules gives 79 fF (hand), against 88.3 fF from `tail` to `vss` in the extraction. Three repairs that a review of the layout asked for are not made: the metal-3 trunks of the nets with tracks between the ring's sides (`inj`, `n1`, `d1`, `x1`, `tail`, `vss`, `inp` and `inn`) still run over some of the matched gates and not others, Cc, m6 and cm do not yet sit in one band above the ring, and the `inn` and `inp` trunks still have different neighbours.

## Sizing

`designs/opamp_ifc/sizing.tcl` holds every size, and `designs/opamp_ifc/topology.tcl` the terminals of every device. `fujis::size` wrote the sizing file from the tables, its header names the command, and a note under it names the three values that were then set by hand (see How this sizing was reached). After you change either file, run `tclsh tcl/netlist.tcl opamp_ifc` to write `designs/opamp_ifc/opamp_ifc.spice` again. Each unit is one instance in the netlist and one device in the layout.

| Device | Model | W/L of a unit (µm) | Units | Role |
|---|---|---|---|---|
| m1, m2 | `pfet_01v8_lvt` | 3.5/4 | 6 each | input pair, 84 µm² a side |
| m3t, m4t | `nfet_01v8_lvt` | 20/1 | 4 each | mirror top, saturation |
| m3b, m4b | `nfet_01v8_lvt` | 20/4 | 2 each | mirror bottom, triode |
| m6 | `nfet_01v8_lvt` | 16.5/0.5 | 9 | second stage, near the mirror's current density |
| m7 | `pfet_01v8` | 8/2 | 20 | second-stage load |
| mtail | `pfet_01v8` | 8.4/2 | 4 | tail current source, 1.05 times a reference unit |
| mpa, mpb | `pfet_01v8` | 8/2 | 2 each | reference mirror |
| mpt | `pfet_01v8` | 2/4 | 1 | tail of the regulating amplifier |
| mna, mnb | `nfet_01v8` | 4/2 | 1 and 4 | beta multiplier, K = 4 |
| mra, mrb | `pfet_01v8_lvt` | 2/8 | 2 each | regulating amplifier pair |
| mrm, mro | `nfet_01v8` | 2/2 | 1 each | its mirror load |
| msp, msn, mss | `pfet_01v8`, `nfet_01v8` | 0.42/8, 2/0.5, 1/1 | 1 each | start-up |
| cc | `cap_mim_m3_1` | 19.5 by 19.5 | 1 | compensation |
| cm | `cap_mim_m3_1` | 18 by 18 | 1 | reference loop compensation |
| rref | `res_high_po_0p35` | L = 11 | 1 | reference resistor |

The regulating pair takes two units because the VDS of mpt and of mra add up to the VSG of mpa: more units leave mpt more room at ss −40 °C with the low resistor corner and mra less at ff 125 °C with the high one. With two units each keeps at least 27 mV above VDSAT, short of the sizer's 50 mV, so the region rule binds at those two crossings (the sizer's run below).

### How this sizing was reached

The sizer of 2026-12-25 wrote the sizing that this one starts from, with

    fujis::size opamp -comp indirect_series -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m -passes 6 -jobs 7 -name opamp_ifc

and `make size` runs the same command and fails when its output differs from the committed file. Since the sizer got its bounds, its adaptive first cut and its directed search on 2026-12-26, the same command gives another sizing (the `default` case of the sizer's family in the package guide), so `make size` fails for this file. The committed block is kept, drawn and signed off, until it is sized again with the bias line bypass. The sizer of 2026-12-25 took its first cut from the tables: Cc of 18 µm (662 fF at tt), gm1 = 49.9 µS, four tail units (6.14 µA a side), a pair of 85 µm² at L = 4 µm in six units of 3.5 µm, three mirror top units of 20/0.5, eight second-stage units and 18 load units. Its search then moved, at the corners that bound:

| Pass | Move | Cost |
|---|---|---|
| 1 | pair W 4 µm, mirror top L 1 µm, mirror top 4 units, second stage W 16 µm, 20 load units, Cc 19 µm | 6.24 at its end |
| 2 | pair W 3.5 µm, second stage W 16.5 µm, 9 second-stage units, 18 load units | 3.09 at its end |
| 3 | no move lowers the cost | 3.21 |

It aims at the specification's corners and ten crossings. fs 125 °C and ff 125 °C with the high resistor and capacitor corner are study corners (`-study`): it judges and reports them but does not chase them. An earlier search that chased them (a run of 2026-12-25 without `-study`, stopped in its third pass) traded the gain margin at every corner for the unity-gain frequency at ff 125 °C, high corner, which the reference's least current keeps near 9 MHz to 10 MHz whatever the sizing: its third pass started at a gain margin of 6.33 dB on the schematic at ff_hot_lowvdd, where the extracted block reads about 0.5 dB lower.

Three values were then set by hand, because the sizer judges the phase margin of the gain driven at `inp`, while the unity-gain follower's own loop returns through `inn`, the mirror's diode node and the tail (row pm_loop). The loop through `inn` keeps 6.2° to 8.9° less margin than the gain from `inp` (sign-off run). m7 takes two more units with m6 unchanged, so the second stage runs at a higher current density and its gm2 rises by a tenth, to 1.35 mS at tt (evaluation run), with the same gate capacitance on `n1`. mtail carries 1.05 reference units, and Cc grows from 19 µm to 19.5 µm a side, so that the unity-gain frequency stays above 10 MHz at ss_cold. The systematic offset, which follows the current density of m6 against that of the mirror, stays within 0.42 mV.

The sizer's evaluation of the present sizing (evaluation run), from the schematic:

| Rule | Worst | Where | Limit | Target | State |
|---|---|---|---|---|---|
| DC gain | 68.44 dB | ff_hot_lowvdd, 0.4 V | 65 dB | 68 dB | meets its target |
| Unity-gain frequency | 11.05 MHz | ss_cold, 0.7 V | 10 MHz | 12 MHz | meets its limit only |
| Phase margin | 62.8° | ss_cold_rclow, 0.4 V | 55° | 60° | meets its target |
| Gain margin | 7.26 dB | ff_hot_lowvdd, 0.7 V | 6 dB | 10 dB | meets its limit only |
| Cc | 0.869 pF | ss_cold | 1 pF | 0.8 pF | meets its limit only |
| σ(Vos), 40 followers | 1.83 mV | tt, 0.4 V | 2 mV | 1.6 mV | meets its limit only |
| Systematic offset | 0.419 mV | ff_hot, 0.4 V | 0.5 mV | 0.5 mV | meets its target |
| `n1` to `d1` at tt | 2.7 mV | tt, 0.4 V | 10 mV | 10 mV | meets its target |
| Supply current | 129.8 µA | ff_hot, 0.4 V | 200 µA | 200 µA | meets its target |
| Region, 50 mV over VDSAT | 16.1 mV | sf_cold, 0.7 V | 0 | 0 | meets its target |

The rules that bind are unity-gain frequency, gain margin, Cc and σ(Vos). The sizer does not judge the follower's own loop, which the sign-off row pm_loop holds. At the study corners it reports DC gain 61.38 dB at fs 125 °C (0.4 V) and 8.80 MHz at ff 125 °C, high corner (0.4 V), and the region margin of mra (−22.7 mV) and of the reference at fs 125 °C (−8.8 mV). At tt each input loads 408 fF, and the output resistance is 60 kΩ.

The first cut of the project (pair 4/6 in four units a side, mirror 10/2.5 over 10/5, `nfet_01v8` second stage of 12/0.5 in two units, 20 µm Cc) was sized by hand, and a hand exploration after it found what the sizer's rules now hold: a shorter pair lowers its gate-drain transcapacitance, whose right-half-plane zero gm1/(2π·cdg) sat next to the non-dominant pair; short, weakly inverted mirror top devices raise the share of the Cc current that reaches `n1`; and an `nfet_01v8_lvt` second stage near the mirror's current density keeps `n1` at the level of `d1`, so that the systematic offset stays small.

## Runs behind the figures

Every simulated figure in this guide comes from one of these runs. The op, mirror, margins and no-mismatch offset runs were made on the first cut, the sizer's run on the sizing that the present one starts from, and the other runs on the present block. Hand figures are marked as such.

| Run | Command | Netlist |
|---|---|---|
| sizer | `fujis::size opamp ... -passes 6 -jobs 7 -name opamp_ifc` as in the sizing's header (2026-12-25) | schematic |
| evaluation | `fujis::size opamp -comp indirect_series -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m -start designs/opamp_ifc/sizing.tcl -passes 0 -jobs 4` (2026-12-26) | schematic |
| sign-off | `signoff run signoff/opamp_ifc.toml` (SIGNOFF PASS on 2026-12-26, on the sizing and layout that this guide describes) | extracted |
| study crossings | the same run with `--only pex,spec` and three more corners in a copy of the configuration (2026-12-26) | extracted |
| res and cap high | `signoff sim ... ac --corner ff_cold_rchigh,tt_rchigh,ff_hot_rchigh --at cload=5p --at vcm=0.4,0.7` in a copy of the configuration with those corners (2026-12-26) | extracted |
| follower | `signoff sim signoff/opamp_ifc.toml follower --at vcm=0.4,0.7 --at cload=5p` (2026-12-26) | extracted |
| σ(Vos), 300 samples | `signoff sim signoff/opamp_ifc.toml offset --corner tt --samples 300 --at vcm=0.4,0.7`, again with `--seed 2`, and with `--schematic` on a copy whose cell netlist is `designs/opamp_ifc/opamp_ifc.spice` (2026-12-26) | extracted and schematic |
| bypass study | the `tran` and `psrr` decks of the sign-off run at tt, with a capacitor from `vbp` to `vdd` added to the extracted netlist, and the `tran` deck without it measuring `vbp` (2026-12-26) | extracted |
| op | `signoff sim signoff/opamp_ifc.toml op --schematic` | schematic |
| mirror | `signoff sim signoff/opamp_ifc.toml mirror --at vcm=0.4,0.7 --at cload=5p` | extracted |
| margins | `signoff sim signoff/opamp_ifc.toml ac follower smallsignal --corner tt --at vcm=0.55 --at cload=5p` | extracted |
| offset, no mismatch | `signoff sim signoff/opamp_ifc.toml offset --samples 0 --at vcm=0.4,0.7` | extracted |
| mismatch | `make mismatch` (Pelgrom coefficients of the kit, seed 1) | single devices |
| verify | `make verify`, which runs `fujis::verify opamp_ifc` and `fujis::verify opamp_ifc -extracted` (2026-12-26) | schematic and extracted |

The `mirror` bench needs both `vcm` and `cload` on its command line, because it reads both parameters.

## Results

Each row holds at tt, ss_cold and ff_hot and at the ten crossings that are corners of `signoff/opamp_ifc.toml`, and the amplifier rows also at inputs of 0.4 V and 0.7 V. The worst case over those thirteen corners and the worst case at the three corners of the specification come from the sign-off run. Beside them are the worst cases at the three corners for the hand sizing that the sizer's block replaced (its sign-off run of 2026-12-25) and for the first cut.

| Row | Limit | Worst, 13 corners | Where | Margin | 3 corners | Hand sizing, 3 corners | First cut, 3 corners |
|---|---|---|---|---|---|---|---|
| DC gain | at least 65 dB | 68.42 dB | ff_hot_lowvdd, 0.4 V | 3.42 dB | 68.57 dB | 70.2 dB | 67.1 dB |
| Unity-gain frequency | at least 10 MHz | 10.45 MHz | ss_cold, 0.7 V | 4.5% | 10.45 MHz | 11.35 MHz | 10.67 MHz |
| Phase margin | at least 55° | 64.9° | ss_cold_rclow, 0.4 V | 9.9° | 65.0° | 59.2° | 61.5° |
| Least phase margin over all crossings (project row) | at least 55° | 64.9° | ss_cold_rclow, 0.4 V | 9.9° | 65.0° | 59.2° | 61.5° |
| Phase margin of the follower's own loop (project row) | at least 55° | 56.7° | ss_cold_rclow, 0.7 V | 1.7° | 58.1° | not run | not run |
| Gain margin (project row) | at least 6 dB | 6.69 dB | ff_hot_lowvdd, 0.7 V | 0.69 dB | 6.72 dB | 7.38 dB | 2.5 dB |
| Systematic offset (project row) | at most 0.5 mV in magnitude | −0.419 mV | ff_hot, 0.4 V | 16% | −0.419 mV | 0.27 mV | 1.71 mV |
| σ(Vos), 40 samples | at most 2 mV | 1.72 mV | tt, 0.4 V | 14% | 1.72 mV | 1.88 mV | 1.84 mV |
| Supply current | at most 200 µA | 129.8 µA | ff_hot, 0.4 V | 35% | 129.8 µA | 119.9 µA | 65.5 µA |
| Cc | at most 1 pF | 0.912 pF | ss_cold | 8.8% | 0.912 pF | 0.774 pF | 0.950 pF |
| Reference start-up | 0.95 to 1.05 | 0.99999 to 1.000 | every corner | | 0.99999 | 1.000 | 0.9999 |
| Reference loop phase margin | at least 45° | 53.4° | ss_cold_rclow | 8.4° | 55.6° | 65.3° | 70.1° |
| Reference current change from 0.4 V to 0.7 V (project row) | at most 1% | 0.0004% | ff_hot | | 0.0004% | 0.0003% | 0.0003% |
| Area (stretch) | under 20,000 µm² | 8,563 µm² | | | | 6,921 µm² | 5,941 µm² |

The thinnest margins are those of the follower's own loop (1.7°), the gain margin (0.69 dB) and the unity-gain frequency (4.5%). The phase margin from `inp` keeps 9.9° over its limit, while the follower's own loop, which returns through `inn`, keeps 1.7°: the signal that enters at `inn` reaches `n1` through the mirror's diode node `d1`, whose pole and zero sit near fun, and the pair's n-well, tied to `tail`, loads the tail node with about 79 fF (see Layout), so that less of that signal takes the direct path through m2. The settling and PSRR rows are studied under Settling and PSRR.

The 40-sample σ(Vos) of a sign-off run leaves about 11% of spread in a standard deviation. 300 samples at tt with the inputs at 0.4 V give 1.919 mV with the seed of the sign-off run and 1.850 mV with seed 2 on the extracted block (σ(Vos), 300 samples runs), so the row's 2 mV keeps less margin than the 40-sample figure shows. On the netlist that `tcl/netlist.tcl` writes, where each unit is an instance of its own and the pair and the mirror draw the same samples whatever the sizing of the later devices, 300 samples give 1.781 mV for this sizing and 1.782 mV for the sizing that the sizer wrote, so the three values set by hand do not move σ(Vos), and the runs above differ by their draws.

The gain margin and the systematic offset at the three corners and both input levels:

| Figure | tt, 0.4 V | tt, 0.7 V | ss_cold, 0.4 V | ss_cold, 0.7 V | ff_hot, 0.4 V | ff_hot, 0.7 V |
|---|---|---|---|---|---|---|
| Gain margin | 7.12 dB | 7.13 dB | 7.92 dB | 7.92 dB | 6.72 dB | 6.72 dB |
| Systematic offset | +0.07 mV | +0.01 mV | +0.22 mV | +0.16 mV | −0.42 mV | −0.29 mV |

A closed follower (the follower run) peaks by at most 0.43 dB at the three corners (ss_cold, 0.7 V) and by at most 1.17 dB at the thirteen (ss_cold_rclow, 0.7 V), against 5.8 dB in the first cut at tt.

### Crossings

Ten crossings of the specification's ranges are corners of `signoff/opamp_ifc.toml`, so every row holds there on every landing: ss at 125 °C, ff at −40 °C, tt at −40 °C and 125 °C, sf and fs at −40 °C, sf at 125 °C, ss at −40 °C with the low resistor and capacitor corner, ff at 125 °C with 1.62 V, and tt with 1.98 V. Four crossings are not corners, because the block misses a row there. Two are in this table (study crossings run):

| Crossing | Row missed | Figure | Every other row |
|---|---|---|---|
| fs, 125 °C | DC gain at 0.4 V | 61.35 dB | met; unity-gain frequency 10.00 MHz at 0.4 V, at its limit, systematic offset −0.10 mV, gain margin 6.68 dB, follower's loop 62.6° |
| ff, 125 °C, res and cap high | unity-gain frequency | 8.30 MHz at 0.4 V, 8.37 MHz at 0.7 V | met; phase margin 74.2°, follower's loop 68.7° |

With res and cap high the unity-gain frequency also misses 10 MHz at ff −40 °C and at tt, with the inputs at 0.4 V and at 0.7 V (res and cap high run), so those two crossings are not corners either.

At fs 125 °C with the inputs at 0.4 V the input pair has the least drain-source room of any case, because `n1` sits near the second stage's gate-source voltage: m1 and m2 kept 77 mV and 89 mV over VDSAT in the operating point of the sizer's run, and their output resistance falls with it (the gain at 0.7 V is 72.5 dB). At ff 125 °C with the high resistor corner the reference gives its least current while Cc sits at its high corner. The sizer reports both as study corners and does not chase them, because raising fun there by 20% costs the phase margin at ss −40 °C with the low corner, where the reference gives its greatest current (fun 16.2 MHz).

ss at −40 °C with 1.62 V is a study case, because the specification fixes the supply at 1.8 V. There the block keeps 70.3° of phase margin, 12.8 MHz and 62.8° in the follower's loop at 0.4 V, but its gain margin falls to 5.71 dB at 0.7 V, under the 6 dB of the project's row (the first cut had −4° of phase margin there).

### Prediction and sign-off

`fujis::size` judges a sizing from ngspice runs of its schematic at each corner: the node admittances feed `fujis::model`, and 40 followers in one mismatch run give σ(Vos). Its figures for the present sizing (the evaluation run) against the sign-off run of the extracted block, each as sizer / sign-off (ratio), at each corner as the worse of the two input levels, with the phase margin as the least over all crossings. The last column is the sign-off row pm_loop, which the sizer does not predict:

| Corner | DC gain (dB) | fun (MHz) | Phase margin (°) | Gain margin (dB) | Supply current (µA) | Follower's loop, sign-off (°) |
|---|---|---|---|---|---|---|
| tt | 73.97 / 73.95 (1.00) | 12.02 / 11.25 (1.07) | 69.0 / 70.1 (0.98) | 7.68 / 7.12 (1.08) | 88.56 / 88.56 (1.00) | 63.5 |
| ss_cold | 75.43 / 75.41 (1.00) | 11.05 / 10.45 (1.06) | 74.6 / 75.0 (1.00) | 8.44 / 7.92 (1.07) | 65.06 / 65.06 (1.00) | 68.4 |
| ff_hot | 68.59 / 68.57 (1.00) | 13.70 / 12.74 (1.08) | 63.3 / 65.0 (0.97) | 7.27 / 6.72 (1.08) | 129.8 / 129.8 (1.00) | 58.1 |
| ss_hot | 72.59 / 72.57 (1.00) | 12.65 / 11.87 (1.07) | 68.4 / 69.6 (0.98) | 7.27 / 6.69 (1.09) | 114.9 / 114.9 (1.00) | 62.8 |
| ff_cold | 74.37 / 74.35 (1.00) | 11.37 / 10.56 (1.08) | 70.0 / 70.7 (0.99) | 7.90 / 7.46 (1.06) | 70.03 / 70.03 (1.00) | 64.1 |
| tt_cold | 74.86 / 74.84 (1.00) | 12.48 / 11.66 (1.07) | 69.5 / 70.5 (0.99) | 8.08 / 7.54 (1.07) | 73.82 / 73.82 (1.00) | 63.5 |
| tt_hot | 71.13 / 71.11 (1.00) | 11.74 / 11.00 (1.07) | 68.6 / 69.7 (0.99) | 7.29 / 6.75 (1.08) | 108.6 / 108.6 (1.00) | 63.1 |
| sf_cold | 76.06 / 76.04 (1.00) | 13.13 / 12.45 (1.05) | 71.6 / 72.2 (0.99) | 8.41 / 7.87 (1.07) | 73.48 / 73.48 (1.00) | 64.8 |
| sf_hot | 73.96 / 73.94 (1.00) | 12.35 / 11.59 (1.07) | 69.7 / 70.6 (0.99) | 7.37 / 6.89 (1.07) | 108.2 / 108.2 (1.00) | 63.8 |
| fs_cold | 72.34 / 72.32 (1.00) | 11.53 / 10.74 (1.07) | 67.7 / 68.8 (0.98) | 7.76 / 7.20 (1.08) | 74.19 / 74.19 (1.00) | 62.2 |
| ss_cold_rclow | 74.94 / 74.92 (1.00) | 17.13 / 16.16 (1.06) | 62.8 / 64.9 (0.97) | 7.87 / 7.19 (1.10) | 97.97 / 97.97 (1.00) | 56.7 |
| ff_hot_lowvdd | 68.44 / 68.42 (1.00) | 13.69 / 12.73 (1.07) | 63.2 / 65.0 (0.97) | 7.26 / 6.69 (1.08) | 129.3 / 129.3 (1.00) | 58.1 |
| tt_highvdd | 74.02 / 74.00 (1.00) | 12.06 / 11.26 (1.07) | 69.0 / 70.1 (0.98) | 7.67 / 7.11 (1.08) | 89.2 / 89.2 (1.00) | 63.5 |

At tt, σ(Vos) is 1.83 mV from the sizer's 40 followers against 1.72 mV from the sign-off run's 40 samples (1.07), and Cc at ss_cold is 0.869 pF against 0.912 pF (0.95). The schematic has no wiring, so the sizer reads fun 5% to 8% high, the phase margin 0.4° to 2.1° low and the gain margin 0.4 dB to 0.7 dB high. Because the gain margin falls after extraction, the sizer's limit of 6 dB on the schematic leaves the extracted block about 0.6 dB short of what the sizer reports; this block keeps 6.69 dB.

### Predictions against ngspice

`fujis::verify` recomputes the sizer's predictions from the schematic's operating point and compares them with ngspice runs of the schematic and of the extracted block (verify run, on the netlist of the sign-off run). At tt, as predicted / simulated (ratio), with the inputs at 0.4 V:

| Figure | Schematic | Extracted |
|---|---|---|
| DC gain | 4992 / 4980 (0.998) | 4992 / 4980 (0.998) |
| fun, exact model | 12.06 / 12.07 MHz (1.001) | 12.06 / 11.26 MHz (0.934) |
| fun, gm1/(2π Cc) | 10.37 / 12.07 MHz (1.164) | 10.37 / 11.26 MHz (1.086) |
| Phase margin | 69.0 / 69.1° (1.002) | 69.0 / 70.1° (1.016) |
| Gain margin | 7.70 / 6.86 dB (0.891) | 7.70 / 7.12 dB (0.925) |
| f1, exact model against the −3 dB point | 2552 / 2535 Hz (0.993) | 2552 / 2386 Hz (0.935) |
| f1, 1/(2π gm2 R1 R2 Cc) against the −3 dB point | 2078 / 2535 Hz (1.220) | 2078 / 2386 Hz (1.148) |
| f1, exact model against the fit | 2552 / 2517 Hz (0.986) | 2552 / 2374 Hz (0.930) |
| fn of the fit, model / ngspice | 44.0 / 45.1 MHz (1.026) | 44.0 / 43.3 MHz (0.985) |
| Q of the fit, model / ngspice | 1.08 / 1.19 (1.100) | 1.08 / 1.19 (1.099) |
| √(f2·f3) against fn of the fit | 59.8 / 45.1 MHz (0.755) | 59.8 / 43.3 MHz (0.724) |
| gmc, injected at `inj` | 244.5 / 246.6 µS (1.008) | 244.5 / 246.6 µS (1.008) |
| Cc, `cc` bench | 0.772 / 0.772 pF (1.000) | 0.772 / 0.815 pF (1.056) |
| fz = gmc/(2π Cc) | 50.4 / 50.8 MHz (1.008) | 50.4 / 48.2 MHz (0.955) |

Over the three corners and both input levels every ratio lies between 0.68 and 1.25, inside the factor of 1.5. The closed form √(f2·f3) is furthest off (0.680 at ss_cold, 0.7 V, on the extracted block), because the real poles near 12 MHz and 26 MHz and the zeros near them, which the closed forms leave out, move the fitted pair. The closed form of f1 reads 10% to 20% below the −3 dB point, and gm1/(2π Cc) reads 4% to 17% below the simulated fun.

Every device keeps its region at every corner and level on both netlists. The thinnest margins are those of the triode devices m3b and m4b at ss_cold (VDS 42.6 mV against VDSAT 60.5 mV) and of mra at ff_hot (VDS 343 mV against VDSAT 212 mV, 81 mV above the 50 mV that the sizer asks).

### Settling and PSRR

The stretch rows of 0.1% settling in 200 ns and 40 dB of PSRR at 1 MHz are measured on every landing by the `tran` and `psrr` benches, and the block misses both at every corner (sign-off run, extracted):

| Corner | Settling, falling / rising | Slew, falling / rising | Rising overshoot | PSRR |
|---|---|---|---|---|
| tt | 525.1 / 531.1 ns | 7.70 / 9.01 V/µs | 120 mV | 34.75 dB |
| ss_cold | 481.3 / 493.4 ns | 6.55 / 6.48 V/µs | 164 mV | 33.91 dB |
| ff_hot | 538.1 / 540.9 ns | 9.57 / 12.72 V/µs | 61 mV | 35.68 dB |
| ss_hot | 539.6 / 543.2 ns | 8.37 / 11.37 V/µs | 66 mV | 35.05 dB |
| ff_cold | 513.4 / 522.8 ns | 7.05 / 7.06 V/µs | 162 mV | 33.93 dB |
| tt_cold | 480.1 / 489.5 ns | 7.68 / 7.46 V/µs | 175 mV | 34.54 dB |
| tt_hot | 562.6 / 566.4 ns | 7.76 / 10.69 V/µs | 57 mV | 34.67 dB |
| sf_cold | 443.0 / 453.2 ns | 7.92 / 7.46 V/µs | 182 mV | 35.08 dB |
| sf_hot | 533.3 / 537.3 ns | 8.06 / 10.78 V/µs | 71 mV | 34.98 dB |
| fs_cold | 526.8 / 535.2 ns | 7.31 / 7.47 V/µs | 158 mV | 34.01 dB |
| ss_cold_rclow | 412.2 / 418.5 ns | 11.08 / 10.11 V/µs | 205 mV | 37.41 dB |
| ff_hot_lowvdd | 540.4 / 543.3 ns | 9.55 / 12.71 V/µs | 61 mV | 35.77 dB |
| tt_highvdd | 524.0 / 529.9 ns | 7.71 / 9.01 V/µs | 120 mV | 34.60 dB |

The `tran` bench runs the block at a gain of −1 around 0.55 V through 1 pF and 1 pF, because a follower's inputs would have to move by 0.5 V, beyond the 0.4 V to 0.7 V over which the specification holds the amplifier. On the schematic at tt the same bench settles in 159.9 ns and 241.6 ns, and a hand estimate from the slew and the closed-loop time constant gives 223 ns (see the compensation comparison). The extracted block settles in about twice that, because of a slow tail. The falling output step kicks the bias line `vbp` by 3.2 mV through the extracted coupling of `out` to `vbp` (14.8 fF), and `vbp` returns through the reference's regulation loop over about 1 µs (bypass study run without the capacitor). The output follows it, which holds it outside the 0.5 mV band until about 1.5 µs.

The PSRR of the follower at 1 MHz equals the open loop's A_dm/A_supply at tt on the schematic (35.67 dB against 35.65 dB, test `bench-psrr-open-loop`). It is set by the supply ripple that reaches the output through the PMOS sources m7 and mtail, whose gate line `vbp` does not follow `vdd` at 1 MHz.

One change helps both rows: a capacitor from `vbp` to `vdd`, which holds the PMOS sources' gate-source voltage at high frequency and keeps the step's kick off `vbp`. Added to the extracted netlist at tt (study runs of the `tran` and `psrr` decks with the capacitor in the deck):

| Capacitor from `vbp` to `vdd` | Settling | PSRR at 1 MHz |
|---|---|---|
| none | 531.1 ns | 34.75 dB |
| 1 pF | 574.5 ns | 35.32 dB |
| 5 pF | 195.8 ns | 39.84 dB |
| 20 pF | no figure: the deck finds the output still moving at the end of its window | 48.73 dB |

5 pF meets the settling row at tt and leaves PSRR 0.16 dB short, and 20 pF meets PSRR. As a MIM capacitor 5 pF is about 2,500 µm², and the reference's loop margin (row ref_pm) and start-up with it have not been run, so the change is not made. A gate capacitor of a PMOS device would take about a third of that area.

## Hand calculation of the first cut

The first cut (pair 4/6 in four units a side, mirror 10/2.5 over 10/5, `nfet_01v8` second stage of 12/0.5 in two units, 20 µm Cc) was sized from the hand calculation below and from sweeps of the schematic with `signoff sim --schematic`. The present sizing grew out of it, and this section keeps its figures, which come from the op, mirror and margins runs of the first cut. They are not the figures of the present block.

### Reference resistor

The reference current of a beta multiplier in strong inversion is

    I = 2 (1 - 1/sqrt(K))² / (µn Cox (W/L) R²)

so it follows 1/(µ R²). The mobility falls by (398/300)^1.5 = 1.53 from 27 °C to 125 °C (hand). A resistor with a negative temperature coefficient makes this worse. `res_high_po_0p35` is used because its body has tc1 = +0.514e-3/K, which offsets part of the mobility term, and because its 320 Ω/sq keeps the resistor to 11 µm. A resistor near +3e-3/K (`res_iso_pw`) would cancel more of it, but it needs a deep n-well and has a voltage coefficient, so it is left for a later cut.

With R = 11.9 kΩ at tt, K = 4, W/L = 2 and µn Cox ≈ 270 µA/V², the formula gives 6.5 µA, against 6.14 µA in the op run. The devices sit in moderate inversion, which is why the simulated spread over the corners (0.73 to 1.47 times tt in the op run) is smaller than 1/(µ R²) predicts.

### Branch currents

Every PMOS current source is a multiple of the 8/2 unit that carries half the reference branch current.

| Branch | Hand, tt (µA) | op run, tt (µA) | op run, ff_hot (µA) |
|---|---|---|---|
| reference, one branch | 6.5 | 6.14 | 9.03 |
| first stage, one side | 6.5 | 6.06 | 8.95 |
| second stage (6 units) | 19.5 | 18.5 | 27.1 |
| total supply | 47.3 | 44.8 | 65.4 |

ff_hot is the corner of highest reference current. The supply current stays at a third of its 200 µA limit.

### Compensation

The transconductance of one input device is gm1 = 38.5 µS at tt and 38.8 µS at ss_cold in the op run (the square law with µp Cox ≈ 60 µA/V² gives 44 µS). Cc is

    Cc = camimc W L + cpmimc 2 (W + L)

with the kit's constants of 2.0 fF/µm² and 0.19 fF/µm at tt, which gives 815 fF for 20 µm by 20 µm (hand). The high cap corner (2.23 fF/µm², 0.35 fF/µm) gives 920 fF, and the sign-off run measures 0.950 pF at ss_cold with the wiring, under the 1 pF limit.

Only the share gm_top/(gm_top + g_triode) of the Cc current reaches `n1`. With gm_top = 111.8 µS and g_triode = 78.1 µS at tt in the op run (two units each), the share is 0.59, so

    fun = gm1 / (2π · share · Cc)

is 12.8 MHz at tt with the hand value of Cc. At ss_cold, gm_top = 100.7 µS, g_triode = 74.0 µS and Cc = 0.914 pF give a share of 0.58 and fun = 11.7 MHz. The sign-off run measures 10.67 MHz there, the lowest of all six cases.

The zero sits at fz = (gm_top + g_triode)/(2π Cc) and the unity-gain frequency at gm1/(2π share Cc), so fz/fun = gm_top/gm1. This is 2.9 at tt, 2.6 at ss_cold and 3.2 at ff_hot from the op run.

### Mirror pole

The mirror run measures the pole of the diode node `d1` as the −3 dB point of its impedance. Divided by the unity-gain frequency of the sign-off run at the same case, it gives these ratios.

| Case | Mirror pole | Unity-gain frequency | Ratio |
|---|---|---|---|
| tt, 0.4 V | 14.8 MHz | 11.48 MHz | 1.29 |
| tt, 0.7 V | 12.9 MHz | 11.53 MHz | 1.12 |
| ss_cold, 0.4 V | 12.3 MHz | 10.67 MHz | 1.15 |
| ss_cold, 0.7 V | 11.8 MHz | 10.74 MHz | 1.10 |
| ff_hot, 0.4 V | 24.8 MHz | 12.45 MHz | 2.00 |
| ff_hot, 0.7 V | 15.5 MHz | 13.25 MHz | 1.17 |

This cut therefore does not keep the mirror pole at 3 fun. The mirror pole and its zero at twice its frequency form a doublet near fun, and the phase margin still holds at 61.5° or more. Note that such a doublet leaves a slow tail in a step response.

### Offset estimate

Per device, σ(VT) is the matching constant over √(WL). The mismatch run fits 8.47 mV·µm for `pfet_01v8_lvt`, so the pair gives 8.47/√96 = 0.86 mV a side (hand). The kit's 5.456 mV·µm for `nfet_01v8_lvt` gives 0.77 mV for a 50 µm² mirror top device, and its drain current reaches the output through the degeneration of the triode device, by gm_top·g_triode/(gm_top + g_triode)/gm1 = 1.19 at tt from the op run. This gives 0.92 mV a side. Both sides together give √2 · √(0.86² + 0.92²) = 1.78 mV before the triode devices are counted, against 1.84 mV in the sign-off run.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| ac | open loop, DC feedback through 1 GH with a level shift, output at 0.9 V | gain_db, ugf_mhz, pm_deg (last crossing), pm_min_deg (worst crossing), crossings, out_v, gm_db (gain margin from `inp`), gm_loop_db (gain margin of the loop through `inn`), peak_db (follower peaking from both drives) |
| loop | unity follower with `out` tied to `inn` through Tian's two-injection probe, 5 pF on `out`, so that the loop keeps the input pair's load | loop_db, ugf_mhz, pm_deg (last crossing), pm_min_deg (worst crossing), crossings |
| dc | unity follower | idd_ua |
| offset | unity follower, one mismatch sample a run | vos_mv |
| startup | supply ramp from 0 V in 10 µs, reference node `nr` at 55 µs to 60 µs over its operating point | ref_ratio, ref_mv, vdd_start_v |
| cc | every net at AC ground but `out`, current into `inj` at 1 MHz | cc_pf |
| bias | unity follower at inputs of 0.4 V and 0.7 V | ref_shift_pct |
| refloop | `vbp` split at the regulating amplifier's output, Tian's two-injection probe | pm_deg, pm_min_deg, crossings |
| op | operating point of the schematic (study) | branch currents, gm, VDS |
| mirror | AC current into `d1` (study) | mirror_mhz |
| follower | closed-loop AC response of a unity follower (study) | peak_db, gm_db |
| smallsignal | each model node driven through 1 F while the others are held at AC ground (study) | g_DRIVE_SENSE (µS), c_DRIVE_SENSE (fF) |
| tran | gain of −1 around 0.55 V through 1 pF and 1 pF, a 0.5 V output step each way, from `settle.sp` | settle_ns (slower edge), settle_fall_ns, settle_rise_ns, slew_fall_v_us, slew_rise_v_us, overshoot_fall_mv, overshoot_rise_mv |
| psrr | unity follower at 0.55 V with 1 V of AC on `vdd` | psrr_db, 1/(vout/vdd) at 1 MHz |
| sigma | 40 followers in one mismatch run, written by `fujis::emit` (datasheet only) | sigma_vos_mv, mean_vos_mv |

The `miller_*` benches in `designs/opamp_miller/benches/` are these benches with the cell renamed (test `bench-miller-copies`), and `miller_cc` measures the current into `z` in place of `inj`. The comparison of the two designs is in `doc/compensation.md`.

The benches live in `designs/opamp_ifc/benches/`, and `signoff/opamp_ifc.toml` lists them. The ac and mirror decks share the open-loop set-up in `open_loop.sp`. A deck that can't measure its figure prints an error and no figure, so that `signoff` fails the run.
