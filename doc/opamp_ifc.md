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

The input pair m1 and m2 is `pfet_01v8_lvt` in its own n-well tied to the common source `tail`. Its load is a split-length mirror of `nfet_01v8_lvt`. On each side a top device in saturation (m3t, m4t) sits on a bottom device of the same width in triode (m3b, m4b). Cc (`cap_mim_m3_1`, top plate on `inj`) runs from `out` to `inj`, the node between m4t and m4b, and the current it feeds there reaches the first-stage output `n1` through m4t. The second stage is the common-source `nfet_01v8` m6 with the `pfet_01v8` current source m7.

The reference is a beta multiplier (mna, mnb with K = 4, rref) whose PMOS mirror mpa and mpb is driven by a regulating amplifier (mra, mrb on `pfet_01v8_lvt`, mrm, mro). The amplifier holds `nb` at the voltage of `na`, so the two NMOS devices and the two PMOS devices see equal drain voltages. Its output `vbp` is the bias line of every PMOS current source. The Miller capacitor cm (`cap_mim_m3_1`, 18 µm by 18 µm) from `nb` to `vbp` compensates the regulation loop. The start-up branch msp, msn and mss pulls `vbp` low until `na` rises, and then turns off.

The mirror devices are `nfet_01v8_lvt` rather than `nfet_01v8`. At ff_hot with the inputs at 0.4 V the pair's drains must stay below about vcm + |VTH,p| = 0.4 V + 0.16 V, and an `nfet_01v8` top device alone takes about 0.5 V there.

## Layout

`designs/opamp_ifc/layout.tcl` draws the block in Magic as a stack of rows, from the bottom: the guard ring's lower side, three rows of the input pair (ABBA, BAAB, ABBA), the top mirror devices m3t and m4t in two rows (ABBA over BAAB), the bottom devices m3b and m4b in one row (BAAB), the ring's upper side, then the second stage, the load and tail sources, the reference, its resistor and the two capacitors. Every row of the pair and of the mirror ends on both sides in a dummy of its own cell, tied to `tail` (pair) or `vss` (mirror). The P+ ring around the pair and the mirror is tied to `vss` through via1 on each of its four sides: on the left and right sides by the `vss` track between the first two mirror rows, and on the lower and upper sides by the `vss` trunk, which crosses both. `fillblock` covers the ring and what it guards, so that chip fill stays off the matched devices. `layout/check.tcl` checks the ring, the dummies and the pair's centroid on every build.

The repairs of this floorplan against the sign-off run before them (2026-12-25), both extracted. The trunk of `vdd`, which has no track between the ring's sides, now runs outside the ring, where it used to cross the matched rows at x = 1.3 µm.

| Figure | Before | After |
|---|---|---|
| Area (bounding box) | 7,405 µm² | 8,416 µm² |
| Top mirror rows | one (m3t and m4t interleaved) | two, ABBA over BAAB |
| Ring ties to `vss` through via1 | one, on the left side | one on each side |
| `inj` to `vss` | 24.0 fF | 17.8 fF |
| `inj` to `n1` | 16.5 fF | 17.0 fF |
| `inj` to `d1` | 13.4 fF | 15.2 fF |
| `inj` to `out`, besides Cc | 33.2 fF | 36.3 fF |
| `out` to `vss` | 50.3 fF | 44.5 fF |
| `out` to `vdd` | 32.3 fF | 30.1 fF |
| σ(Vos), 300 samples at tt, 0.4 V and 0.7 V | 1.674 mV and 1.674 mV | 1.660 mV and 1.660 mV |

The couplings are the sums of the extracted netlist's capacitors between the two nets. σ(Vos) comes from `signoff sim signoff/opamp_ifc.toml offset --corner tt --samples 300 --at vcm=0.4,0.7` on each layout. It does not move, because Monte Carlo draws each device's mismatch at random and can't see a placement that favours one side. Three repairs that a review of the layout asked for are not made: the metal-3 trunks of the nets with tracks between the ring's sides (`inj`, `n1`, `d1`, `x1`, `tail`, `vss`, `inp` and `inn`) still run over some of the matched gates and not others, Cc, m6 and cm do not yet sit in one band above the ring, and the `inn` and `inp` trunks still have different neighbours.

## Sizing

`designs/opamp_ifc/sizing.tcl` holds every size, and `designs/opamp_ifc/topology.tcl` the terminals of every device. `fujis::size` wrote the sizing file from the tables, and its header names the command. After you change either file, run `tclsh tcl/netlist.tcl opamp_ifc` to write `designs/opamp_ifc/opamp_ifc.spice` again. Each unit is one instance in the netlist and one device in the layout.

| Device | Model | W/L of a unit (µm) | Units | Role |
|---|---|---|---|---|
| m1, m2 | `pfet_01v8_lvt` | 3.5/4 | 6 each | input pair, 84 µm² a side |
| m3t, m4t | `nfet_01v8_lvt` | 20/1 | 4 each | mirror top, saturation |
| m3b, m4b | `nfet_01v8_lvt` | 20/4 | 2 each | mirror bottom, triode |
| m6 | `nfet_01v8_lvt` | 16.5/0.5 | 9 | second stage, near the mirror's current density |
| m7 | `pfet_01v8` | 8/2 | 18 | second-stage load |
| mtail | `pfet_01v8` | 8/2 | 4 | tail current source |
| mpa, mpb | `pfet_01v8` | 8/2 | 2 each | reference mirror |
| mpt | `pfet_01v8` | 2/4 | 1 | tail of the regulating amplifier |
| mna, mnb | `nfet_01v8` | 4/2 | 1 and 4 | beta multiplier, K = 4 |
| mra, mrb | `pfet_01v8_lvt` | 2/8 | 2 each | regulating amplifier pair |
| mrm, mro | `nfet_01v8` | 2/2 | 1 each | its mirror load |
| msp, msn, mss | `pfet_01v8`, `nfet_01v8` | 0.42/8, 2/0.5, 1/1 | 1 each | start-up |
| cc | `cap_mim_m3_1` | 19 by 19 | 1 | compensation |
| cm | `cap_mim_m3_1` | 18 by 18 | 1 | reference loop compensation |
| rref | `res_high_po_0p35` | L = 11 | 1 | reference resistor |

The regulating pair takes two units because the VDS of mpt and of mra add up to the VSG of mpa: more units leave mpt more room at ss −40 °C with the low resistor corner and mra less at ff 125 °C with the high one. With two units each keeps at least 27 mV above VDSAT, short of the sizer's 50 mV, so the region rule binds at those two crossings (the sizer's run below).

### How this sizing was reached

The sizer of 2026-12-25 wrote this sizing with

    fujis::size opamp -comp indirect_series -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m -passes 6 -jobs 7 -name opamp_ifc

and `make size` runs the same command and fails when its output differs from the committed file. Since the sizer got its bounds, its adaptive first cut and its directed search on 2026-12-26, the same command gives another sizing (the `default` case of the sizer's family in the package guide), so `make size` fails for this file. The committed block is kept, drawn and signed off, until it is sized again with the bias line bypass. The sizer of 2026-12-25 took its first cut from the tables: Cc of 18 µm (662 fF at tt), gm1 = 49.9 µS, four tail units (6.14 µA a side), a pair of 85 µm² at L = 4 µm in six units of 3.5 µm, three mirror top units of 20/0.5, eight second-stage units and 18 load units. Its search then moved, at the corners that bound:

| Pass | Move | Cost |
|---|---|---|
| 1 | pair W 4 µm, mirror top L 1 µm, mirror top 4 units, second stage W 16 µm, 20 load units, Cc 19 µm | 6.24 at its end |
| 2 | pair W 3.5 µm, second stage W 16.5 µm, 9 second-stage units, 18 load units | 3.09 at its end |
| 3 | no move lowers the cost | 3.21 |

It aims at the specification's corners and ten crossings. fs 125 °C and ff 125 °C with the high resistor and capacitor corner are study corners (`-study`): it judges and reports them but does not chase them. An earlier search that chased them (a run of 2026-12-25 without `-study`, stopped in its third pass) traded the gain margin at every corner for the unity-gain frequency at ff 125 °C, high corner, which the reference's least current keeps near 9 MHz to 10 MHz whatever the sizing: its third pass started at a gain margin of 6.33 dB on the schematic at ff_hot_lowvdd, where the extracted block reads about 0.5 dB lower.

The sizer's report of this run, from the schematic:

| Rule | Worst | Where | Limit | Target | State |
|---|---|---|---|---|---|
| DC gain | 68.59 dB | ff_hot_lowvdd, 0.4 V | 65 dB | 68 dB | meets its target |
| Unity-gain frequency | 11.32 MHz | ss_cold, 0.7 V | 10 MHz | 12 MHz | meets its limit only |
| Phase margin | 58.7° | ss_cold_rclow, 0.4 V | 55° | 60° | meets its limit only |
| Gain margin | 7.40 dB | ff_hot, 0.7 V | 6 dB | 10 dB | meets its limit only |
| Cc | 0.826 pF | ss_cold | 1 pF | 0.8 pF | meets its limit only |
| σ(Vos), 40 followers | 1.98 mV | tt, 0.4 V | 2 mV | 1.6 mV | meets its limit only |
| Systematic offset | 0.485 mV | ff_hot, 0.4 V | 0.5 mV | 0.5 mV | meets its target |
| `n1` to `d1` at tt | 4.9 mV | tt, 0.4 V | 10 mV | 10 mV | meets its target |
| Supply current | 119.9 µA | ff_hot, 0.4 V | 200 µA | 200 µA | meets its target |
| Region, 50 mV over VDSAT | 15.6 mV | sf_cold, 0.7 V | 0 | 0 | meets its target |

The rules that bind are unity-gain frequency, phase margin, gain margin, Cc and σ(Vos). At the study corners it reports DC gain 61.65 dB at fs 125 °C (0.4 V) and 9.00 MHz at ff 125 °C, high corner (0.4 V), and the region margin of mra (−22.7 mV) and of the reference at fs 125 °C (−8.8 mV). At tt each input loads 404 fF, and the output resistance is 60 kΩ.

The first cut of the project (pair 4/6 in four units a side, mirror 10/2.5 over 10/5, `nfet_01v8` second stage of 12/0.5 in two units, 20 µm Cc) was sized by hand, and a hand exploration after it found what the sizer's rules now hold: a shorter pair lowers its gate-drain transcapacitance, whose right-half-plane zero gm1/(2π·cdg) sat next to the non-dominant pair; short, weakly inverted mirror top devices raise the share of the Cc current that reaches `n1`; and an `nfet_01v8_lvt` second stage near the mirror's current density keeps `n1` at the level of `d1`, so that the systematic offset stays small.

## Runs behind the figures

Every simulated figure in this guide comes from one of these runs. The op, mirror, margins and no-mismatch offset runs were made on the first cut, the sizer's run and the sign-off runs on the present block. Hand figures are marked as such.

| Run | Command | Netlist |
|---|---|---|
| sizer | `fujis::size opamp ... -passes 6 -jobs 7 -name opamp_ifc` as in the sizing's header (2026-12-25) | schematic |
| sign-off | `signoff run signoff/opamp_ifc.toml` (SIGNOFF PASS on 2026-12-25, on a copy of the tree with the present sizing) | extracted |
| study crossings | the same run with `--only spec` and three more corners in a copy of the configuration (2026-12-25) | extracted |
| follower | `signoff sim signoff/opamp_ifc.toml ac follower --at vcm=0.4,0.7 --at cload=5p` | extracted |
| op | `signoff sim signoff/opamp_ifc.toml op --schematic` | schematic |
| mirror | `signoff sim signoff/opamp_ifc.toml mirror --at vcm=0.4,0.7 --at cload=5p` | extracted |
| margins | `signoff sim signoff/opamp_ifc.toml ac follower smallsignal --corner tt --at vcm=0.55 --at cload=5p` | extracted |
| offset, no mismatch | `signoff sim signoff/opamp_ifc.toml offset --samples 0 --at vcm=0.4,0.7` | extracted |
| mismatch | `make mismatch` (Pelgrom coefficients of the kit, seed 1) | single devices |
| verify | `make verify`, which runs `fujis::verify opamp_ifc` and `fujis::verify opamp_ifc -extracted` (2026-12-25) | schematic and extracted |

The `mirror` bench needs both `vcm` and `cload` on its command line, because it reads both parameters.

## Results

Each row holds at tt, ss_cold and ff_hot and at the ten crossings that are corners of `signoff/opamp_ifc.toml`, and the amplifier rows also at inputs of 0.4 V and 0.7 V. The worst case over those thirteen corners comes from the sign-off run of the sizer's block before the layout repairs. Beside it are the worst cases at the three corners of the specification for the present block, for the hand sizing that it replaces (its sign-off run of 2026-12-25) and for the first cut.

| Row | Limit | Worst, 13 corners | Where | Margin | 3 corners | Hand sizing, 3 corners | First cut, 3 corners |
|---|---|---|---|---|---|---|---|
| DC gain | at least 65 dB | 68.57 dB | ff_hot_lowvdd, 0.4 V | 3.57 dB | 68.71 dB | 70.2 dB | 67.1 dB |
| Unity-gain frequency | at least 10 MHz | 10.76 MHz | ss_cold, 0.7 V | 7.6% | 10.76 MHz | 11.35 MHz | 10.67 MHz |
| Phase margin | at least 55° | 60.9° | ss_cold_rclow, 0.4 V | 5.9° | 61.5° | 59.2° | 61.5° |
| Least phase margin over all crossings (project row) | at least 55° | 60.9° | ss_cold_rclow, 0.4 V | 5.9° | 61.5° | 59.2° | 61.5° |
| Gain margin (project row) | at least 6 dB | 6.81 dB | ff_hot_lowvdd, 0.7 V | 0.81 dB | 6.83 dB | 7.38 dB | 2.5 dB |
| Systematic offset (project row) | at most 0.5 mV in magnitude | −0.485 mV | ff_hot, 0.4 V | 3% | −0.485 mV | 0.27 mV | 1.71 mV |
| σ(Vos), 40 samples | at most 2 mV | 1.75 mV | tt, 0.4 V | 12.5% | 1.75 mV | 1.88 mV | 1.84 mV |
| Supply current | at most 200 µA | 119.9 µA | ff_hot, 0.4 V | 40% | 119.9 µA | 119.9 µA | 65.5 µA |
| Cc | at most 1 pF | 0.859 pF | ss_cold | 14% | 0.859 pF | 0.774 pF | 0.950 pF |
| Reference start-up | 0.95 to 1.05 | 0.99999 to 1.000 | every corner | | 0.99999 | 1.000 | 0.9999 |
| Reference loop phase margin | at least 45° | 54.4° | ss_cold_rclow | 9.4° | 56.4° | 65.3° | 70.1° |
| Reference current change from 0.4 V to 0.7 V (project row) | at most 1% | 0.0004% | ff_hot | | 0.0004% | 0.0003% | 0.0003% |
| Area (stretch) | under 20,000 µm² | 7,405 µm² | | | | 6,921 µm² | 5,941 µm² |

The sign-off run on the repaired layout (2026-12-25, SIGNOFF PASS with seven faults caught, the `vdd` trunk outside the ring) moves the worst cases over the thirteen corners as follows. The rows not listed are unchanged to the digits above.

| Row | Before the repairs | After | Where, after |
|---|---|---|---|
| Unity-gain frequency | 10.76 MHz | 10.62 MHz | ss_cold, 0.7 V |
| Least phase margin | 60.9° | 60.7° | ss_cold_rclow, 0.4 V |
| Gain margin | 6.81 dB | 7.03 dB | ff_hot_lowvdd, 0.7 V |
| σ(Vos), 40 samples | 1.75 mV | 1.41 mV | tt, 0.4 V |
| Cc | 0.859 pF | 0.862 pF | ss_cold |
| Reference loop phase margin | 54.4° | 54.4° | ss_cold_rclow |
| Area | 7,405 µm² | 8,416 µm² | |

The 40-sample σ(Vos) falls from 1.75 mV to 1.41 mV while the 300-sample figure stays within 1% (see Layout), because each layout draws its 40 samples for different devices and 40 samples leave about 11% of spread in a standard deviation.

Against the hand sizing, the sizer's block gains phase margin and σ(Vos) and gives up unity-gain frequency, gain margin, Cc and systematic offset, each still inside its row. The systematic offset keeps the thinnest margin (3%), followed by the unity-gain frequency (7.6%) and the gain margin (0.81 dB). The reference loop's phase margin fell from 65.3° to 56.4° at the three corners because the regulating pair has two units instead of one. The settling and PSRR rows are studied under Settling and PSRR.

The gain margin and the systematic offset at the three corners and both input levels:

| Figure | tt, 0.4 V | tt, 0.7 V | ss_cold, 0.4 V | ss_cold, 0.7 V | ff_hot, 0.4 V | ff_hot, 0.7 V |
|---|---|---|---|---|---|---|
| Gain margin | 7.30 dB | 7.32 dB | 8.17 dB | 8.18 dB | 6.83 dB | 6.84 dB |
| Systematic offset | +0.04 mV | −0.02 mV | +0.20 mV | +0.14 mV | −0.48 mV | −0.33 mV |

A closed follower (the follower run) peaks by at most 1.19 dB at the three corners (ff_hot, 0.7 V) and by at most 1.99 dB at the thirteen (ss_cold_rclow, 0.7 V), against 5.8 dB in the first cut at tt.

### Crossings

Ten crossings of the specification's ranges are corners of `signoff/opamp_ifc.toml`, so every row holds there on every landing: ss at 125 °C, ff at −40 °C, tt at −40 °C and 125 °C, sf and fs at −40 °C, sf at 125 °C, ss at −40 °C with the low resistor and capacitor corner, ff at 125 °C with 1.62 V, and tt with 1.98 V. Two crossings are not corners, because the block misses a row there (study crossings run):

| Crossing | Row missed | Figure | Every other row |
|---|---|---|---|
| fs, 125 °C | DC gain at 0.4 V | 61.63 dB | met; systematic offset −0.26 mV, unity-gain frequency 10.30 MHz, gain margin 6.82 dB |
| ff, 125 °C, res and cap high | unity-gain frequency | 8.54 MHz at 0.4 V, 8.61 MHz at 0.7 V | met; phase margin 71.4° |

At fs 125 °C with the inputs at 0.4 V the input pair has the least drain-source room of any case, because `n1` sits near the second stage's gate-source voltage: m1 and m2 keep 77 mV and 89 mV over VDSAT in the sizer's operating point of the schematic, and their output resistance falls with it (the gain at 0.7 V is 72.5 dB). At ff 125 °C with the high resistor corner the reference gives its least current while Cc sits at its high corner. The sizer reports both as study corners and does not chase them, because raising fun there by 17% costs the phase margin at ss −40 °C with the low corner, where the reference gives its greatest current (fun 16.6 MHz).

ss at −40 °C with 1.62 V is a study case, because the specification fixes the supply at 1.8 V. There the block keeps 66.8° of phase margin, 13.2 MHz and a gain margin of 6.03 dB at 0.7 V (the first cut had −4° of phase margin).

### Prediction and sign-off

`fujis::size` judges a sizing from ngspice runs of its schematic at each corner: the node admittances feed `fujis::model`, and 40 followers in one mismatch run give σ(Vos). Its figures for this sizing (the sizer run) against the sign-off run of the extracted block, each as sizer / sign-off (ratio), at each corner as the worse of the two input levels:

| Corner | DC gain (dB) | fun (MHz) | Phase margin (°) | Gain margin (dB) | Supply current (µA) |
|---|---|---|---|---|---|
| tt | 74.00 / 73.98 (1.00) | 12.26 / 11.57 (1.06) | 65.8 / 66.9 (0.98) | 7.92 / 7.30 (1.08) | 81.84 / 81.84 (1.00) |
| ss_cold | 75.48 / 75.46 (1.00) | 11.32 / 10.76 (1.05) | 71.5 / 71.9 (0.99) | 8.74 / 8.17 (1.07) | 60.15 / 60.15 (1.00) |
| ff_hot | 68.74 / 68.71 (1.00) | 13.95 / 13.09 (1.07) | 59.7 / 61.5 (0.97) | 7.40 / 6.83 (1.08) | 119.9 / 119.9 (1.00) |
| ss_hot | 72.65 / 72.63 (1.00) | 12.95 / 12.23 (1.06) | 64.9 / 66.1 (0.98) | 7.48 / 6.86 (1.09) | 106.1 / 106.1 (1.00) |
| ff_cold | 74.43 / 74.41 (1.00) | 11.61 / 10.85 (1.07) | 66.7 / 67.6 (0.99) | 8.15 / 7.67 (1.06) | 64.77 / 64.77 (1.00) |
| tt_cold | 74.91 / 74.89 (1.00) | 12.75 / 11.98 (1.06) | 66.1 / 67.2 (0.98) | 8.33 / 7.75 (1.07) | 68.25 / 68.25 (1.00) |
| tt_hot | 71.23 / 71.21 (1.00) | 12.00 / 11.32 (1.06) | 65.3 / 66.4 (0.98) | 7.49 / 6.92 (1.08) | 100.3 / 100.3 (1.00) |
| sf_cold | 76.10 / 76.08 (1.00) | 13.46 / 12.82 (1.05) | 68.0 / 68.8 (0.99) | 8.70 / 8.12 (1.07) | 67.91 / 67.91 (1.00) |
| sf_hot | 73.97 / 73.95 (1.00) | 12.63 / 11.93 (1.06) | 66.2 / 67.3 (0.98) | 7.61 / 7.07 (1.08) | 99.96 / 99.96 (1.00) |
| fs_cold | 72.43 / 72.41 (1.00) | 11.76 / 11.03 (1.07) | 64.4 / 65.6 (0.98) | 7.97 / 7.39 (1.08) | 68.61 / 68.61 (1.00) |
| ss_cold_rclow | 74.97 / 74.95 (1.00) | 17.45 / 16.57 (1.05) | 58.7 / 60.9 (0.96) | 8.04 / 7.35 (1.09) | 90.51 / 90.51 (1.00) |
| ff_hot_lowvdd | 68.59 / 68.57 (1.00) | 13.93 / 13.08 (1.07) | 59.7 / 61.5 (0.97) | 7.41 / 6.81 (1.09) | 119.4 / 119.4 (1.00) |
| tt_highvdd | 74.05 / 74.03 (1.00) | 12.31 / 11.58 (1.06) | 65.8 / 66.9 (0.98) | 7.90 / 7.30 (1.08) | 82.48 / 82.48 (1.00) |

At tt, σ(Vos) is 1.98 mV from the sizer's 40 followers against 1.75 mV from the sign-off run's 40 samples (1.13), and Cc at ss_cold is 0.826 pF against 0.859 pF (0.96). The schematic has no wiring, so the sizer reads fun 5% to 7% high, the phase margin 1° to 2° low and the gain margin 0.5 dB to 0.7 dB high. Because the gain margin falls after extraction, the sizer's limit of 6 dB on the schematic leaves the extracted block about 0.6 dB short of what the sizer reports; this block keeps 6.81 dB.

### Predictions against ngspice

`fujis::verify` recomputes the sizer's predictions from the schematic's operating point and compares them with ngspice runs of the schematic and of the extracted block (`make verify`, run on 2026-12-25 on the netlist of the sign-off run before the layout repairs). At tt, as predicted / simulated (ratio), with the inputs at 0.4 V:

| Figure | Schematic | Extracted |
|---|---|---|
| DC gain | 5011 / 4999 (0.998) | 5011 / 4999 (0.998) |
| fun, exact model | 12.30 / 12.31 MHz (1.001) | 12.30 / 11.58 MHz (0.941) |
| fun, gm1/(2π Cc) | 10.61 / 12.31 MHz (1.160) | 10.61 / 11.58 MHz (1.091) |
| Phase margin | 65.8 / 65.8° (1.000) | 65.8 / 66.9° (1.017) |
| Gain margin | 7.92 / 7.10 dB (0.897) | 7.92 / 7.30 dB (0.923) |
| f1, exact model against the −3 dB point | 2593 / 2575 Hz (0.993) | 2593 / 2444 Hz (0.943) |
| f1, 1/(2π gm2 R1 R2 Cc) against the −3 dB point | 2118 / 2575 Hz (1.216) | 2118 / 2444 Hz (1.154) |
| f1, exact model against the fit | 2593 / 2560 Hz (0.987) | 2593 / 2434 Hz (0.939) |
| fn of the fit, model / ngspice | 42.6 / 43.5 MHz (1.021) | 42.6 / 42.3 MHz (0.992) |
| Q of the fit, model / ngspice | 0.93 / 1.00 (1.080) | 0.93 / 1.00 (1.078) |
| √(f2·f3) against fn of the fit | 56.4 / 43.5 MHz (0.771) | 56.4 / 42.3 MHz (0.750) |
| gmc, injected at `inj` | 234.8 / 236.8 µS (1.008) | 234.8 / 236.8 µS (1.008) |
| Cc, `cc` bench | 0.733 / 0.733 pF (1.000) | 0.733 / 0.767 pF (1.045) |
| fz = gmc/(2π Cc) | 50.9 / 51.4 MHz (1.008) | 50.9 / 49.2 MHz (0.965) |

Over the three corners and both input levels every ratio lies between 0.70 and 1.25, inside the factor of 1.5. The closed form √(f2·f3) is furthest off (0.709 at ss_cold, 0.7 V, on the extracted block), because the real poles near 11 MHz and 25 MHz and the zeros near them, which the closed forms leave out, move the fitted pair. The closed form of f1 reads 10% to 20% below the −3 dB point, and gm1/(2π Cc) reads 4% to 17% below the simulated fun.

Every device keeps its region at every corner and level on both netlists. The thinnest margins are those of the triode devices m3b and m4b at ss_cold (VDS 42.2 mV against VDSAT 59.6 mV) and of mra at ff_hot (VDS 343 mV against VDSAT 212 mV, 81 mV above the 50 mV that the sizer asks).

### Settling and PSRR

The stretch rows of 0.1% settling in 200 ns and 40 dB of PSRR at 1 MHz are measured on every landing by the `tran` and `psrr` benches, and the block misses both at every corner (sign-off run on the repaired layout, extracted):

| Corner | Settling, falling / rising | Slew, falling / rising | Rising overshoot | PSRR |
|---|---|---|---|---|
| tt | 489.4 / 496.3 ns | 7.98 / 8.18 V/µs | 162 mV | 34.61 dB |
| ss_cold | 448.6 / 462.6 ns | 6.70 / 5.88 V/µs | 197 mV | 33.75 dB |
| ff_hot | 505.1 / 508.1 ns | 9.97 / 11.81 V/µs | 105 mV | 35.61 dB |
| ss_hot | 502.7 / 506.6 ns | 8.75 / 10.48 V/µs | 111 mV | 34.90 dB |
| ff_cold | 480.0 / 490.8 ns | 7.24 / 6.41 V/µs | 197 mV | 33.82 dB |
| tt_cold | 448.4 / 459.3 ns | 7.89 / 6.77 V/µs | 209 mV | 34.45 dB |
| tt_hot | 524.5 / 528.7 ns | 8.11 / 9.86 V/µs | 101 mV | 34.50 dB |
| sf_cold | 413.8 / 426.1 ns | 8.12 / 6.77 V/µs | 211 mV | 35.01 dB |
| sf_hot | 496.6 / 501.1 ns | 8.42 / 9.90 V/µs | 112 mV | 34.83 dB |
| fs_cold | 492.4 / 502.0 ns | 7.53 / 6.78 V/µs | 196 mV | 33.90 dB |
| ss_cold_rclow | 385.8 / 393.5 ns | 11.45 / 9.17 V/µs | 239 mV | 37.43 dB |
| ff_hot_lowvdd | 507.1 / 510.2 ns | 9.96 / 11.80 V/µs | 105 mV | 35.69 dB |
| tt_highvdd | 488.6 / 495.4 ns | 7.99 / 8.19 V/µs | 162 mV | 34.46 dB |

The `tran` bench runs the block at a gain of −1 around 0.55 V through 1 pF and 1 pF, because a follower's inputs would have to move by 0.5 V, beyond the 0.4 V to 0.7 V over which the specification holds the amplifier. On the schematic at tt the same bench settles in 159.9 ns and 241.6 ns, and a hand estimate from the slew and the closed-loop time constant gives 223 ns (see the compensation comparison). The extracted block settles in about twice that, because of a slow tail. The output step kicks the bias line `vbp` by 3 mV through the extracted coupling of `out` to `vbp` (13.9 fF), and `vbp` returns through the reference's regulation loop over about 1 µs. The output follows it with an error of up to 0.8 mV, which holds it outside the 0.5 mV band until 1.5 µs.

The PSRR of the follower at 1 MHz equals the open loop's A_dm/A_supply at tt on the schematic (35.48 dB against 35.47 dB, test `bench-psrr-open-loop`). It is set by the supply ripple that reaches the output through the PMOS sources m7 and mtail, whose gate line `vbp` does not follow `vdd` at 1 MHz.

One change helps both rows: a capacitor from `vbp` to `vdd`, which holds the PMOS sources' gate-source voltage at high frequency and keeps the step's kick off `vbp`. Added to the extracted netlist at tt (study runs of the `tran` and `psrr` decks with the capacitor in the deck):

| Capacitor from `vbp` to `vdd` | Settling | PSRR at 1 MHz |
|---|---|---|
| none | 496.3 ns | 34.61 dB |
| 1 pF | 534.2 ns | 35.07 dB |
| 5 pF | 201.6 ns | 39.53 dB |
| 20 pF | 198.2 ns | 48.50 dB |

About 20 pF meets both rows at tt. As a MIM capacitor that is about 10,000 µm², more than the block's area, and the reference's loop margin (row ref_pm) with it has not been run, so the change is not made. A gate capacitor of a PMOS device would take about a quarter of that area.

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
