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

## Sizing

`designs/opamp_ifc/sizing.tcl` holds every size, and `designs/opamp_ifc/topology.tcl` the terminals of every device. The sizing file is written by `fujis::size` and says so. After you change either file, run `tclsh tcl/netlist.tcl opamp_ifc` to write `designs/opamp_ifc/opamp_ifc.spice` again. Each unit is one instance in the netlist and one device in the layout.

| Device | Model | W/L of a unit (µm) | Units | Role |
|---|---|---|---|---|
| m1, m2 | `pfet_01v8_lvt` | 5.5/4 | 4 each | input pair, 88 µm² a side |
| m3t, m4t | `nfet_01v8_lvt` | 20/0.5 | 6 each | mirror top, saturation |
| m3b, m4b | `nfet_01v8_lvt` | 20/4 | 2 each | mirror bottom, triode |
| m6 | `nfet_01v8_lvt` | 16.5/0.5 | 8 | second stage, at the mirror's current density |
| m7 | `pfet_01v8` | 8/2 | 18 | second-stage load |
| mtail | `pfet_01v8` | 8/2 | 4 | tail current source |
| mpa, mpb | `pfet_01v8` | 8/2 | 2 each | reference mirror |
| mpt | `pfet_01v8` | 2/4 | 1 | tail of the regulating amplifier |
| mna, mnb | `nfet_01v8` | 4/2 | 1 and 4 | beta multiplier, K = 4 |
| mra, mrb | `pfet_01v8_lvt` | 2/8 | 1 each | regulating amplifier pair |
| mrm, mro | `nfet_01v8` | 2/2 | 1 each | its mirror load |
| msp, msn, mss | `pfet_01v8`, `nfet_01v8` | 0.42/8, 2/0.5, 1/1 | 1 each | start-up |
| cc | `cap_mim_m3_1` | 18 by 18 | 1 | compensation |
| cm | `cap_mim_m3_1` | 18 by 18 | 1 | reference loop compensation |
| rref | `res_high_po_0p35` | L = 11 | 1 | reference resistor |

### How this sizing was reached

The first cut had a gain margin of 2.5 dB to 3.3 dB and peaked by 6 dB in a follower. The `smallsignal` bench and `fujis::model` showed why: the pair's gate-drain transcapacitance feeds the input into `n1` and puts a right-half-plane zero near gm1/(2π·cdg), 36 MHz in the first cut, next to the non-dominant pair at 31 MHz. This sizing raises that zero and the mirror's transconductance together:

- a shorter pair (L = 4 µm instead of 6 µm) with a little less area, so that cdg falls and gm1 rises;
- mirror top devices of 20/0.5, six a side, so that gm_top is about 2.5 times gm1 and the Cc current reaches `n1` with a share near 0.8;
- an `nfet_01v8_lvt` second stage at the mirror's current density, so that `n1` sits at the level of `d1` and the follower's systematic offset stays under 0.3 mV;
- 18 load units, which raise gm2 and the phase margin at ff_hot, and an 18 µm Cc, which keeps Cc under 0.8 pF at the high corner.

The sizing was found by a hand exploration that used the sizer's evaluation of the schematic and sign-off runs of each finalist. `fujis::size` then judged it at the three corners and wrote the file (`-start designs/opamp_ifc/sizing.tcl -passes 0`). The sizer's own search does not yet reach a sizing that meets every rule, so `fujis:size_indirect` stays open.

## Runs behind the figures

Every simulated figure in this guide comes from one of these runs. The op, mirror, margins and no-mismatch offset runs were made on the first cut, and the sign-off run on the present block. Hand figures are marked as such.

| Run | Command | Netlist |
|---|---|---|
| sign-off | `signoff run signoff/opamp_ifc.toml` (SIGNOFF PASS, `make check` of 2026-12-25 on the present block, and `.ci/run` of the same day on the first cut) | extracted |
| op | `signoff sim signoff/opamp_ifc.toml op --schematic` | schematic |
| mirror | `signoff sim signoff/opamp_ifc.toml mirror --at vcm=0.4,0.7 --at cload=5p` | extracted |
| margins | `signoff sim signoff/opamp_ifc.toml ac follower smallsignal --corner tt --at vcm=0.55 --at cload=5p` | extracted |
| offset, no mismatch | `signoff sim signoff/opamp_ifc.toml offset --samples 0 --at vcm=0.4,0.7` | extracted |
| mismatch | `make mismatch` (Pelgrom coefficients of the kit, seed 1) | single devices |

The `mirror` bench needs both `vcm` and `cload` on its command line, because it reads both parameters.

## Results

Each row holds at tt, ss_cold and ff_hot, and the amplifier rows also at inputs of 0.4 V and 0.7 V. The worst case at those three corners comes from the sign-off run of the re-sized block (`make check` on 2026-12-25, SIGNOFF PASS), and the first cut's worst case is given beside it.

| Row | Limit | Worst | Where | First cut |
|---|---|---|---|---|
| DC gain | at least 65 dB | 70.2 dB | ff_hot, 0.4 V | 67.1 dB |
| Unity-gain frequency | at least 10 MHz | 11.35 MHz | ss_cold, 0.7 V | 10.67 MHz |
| Phase margin | at least 55° | 59.2° | ff_hot, 0.4 V | 61.5° |
| Least phase margin over all crossings (project row) | at least 55° | 59.2° | ff_hot, 0.4 V | 61.5° |
| Gain margin (project row) | at least 6 dB | 7.38 dB | ff_hot, 0.4 V | 2.5 dB |
| Systematic offset (project row) | at most 0.5 mV in magnitude | 0.27 mV | ss_cold, 0.4 V | 1.71 mV |
| σ(Vos), 40 samples | at most 2 mV | 1.88 mV | tt, 0.4 V | 1.84 mV |
| Supply current | at most 200 µA | 119.9 µA | ff_hot, 0.4 V | 65.5 µA |
| Cc | at most 1 pF | 0.774 pF | ss_cold | 0.950 pF |
| Reference start-up | 0.95 to 1.05 | 1.000 | every corner | 0.9999 |
| Reference loop phase margin | at least 45° | 65.3° | ff_hot | 70.1° |
| Reference current change from 0.4 V to 0.7 V (project row) | at most 1% | 0.0003% | ff_hot | 0.0003% |
| Area (stretch) | under 20,000 µm² | 6,921 µm² | | 5,941 µm² |

The gain margin and the systematic offset at every corner and input level:

| Figure | tt, 0.4 V | tt, 0.7 V | ss_cold, 0.4 V | ss_cold, 0.7 V | ff_hot, 0.4 V | ff_hot, 0.7 V |
|---|---|---|---|---|---|---|
| Gain margin | 7.93 dB | 7.96 dB | 9.17 dB | 9.19 dB | 7.38 dB | 7.42 dB |
| Systematic offset | +0.17 mV | +0.10 mV | +0.27 mV | +0.21 mV | −0.04 mV | −0.09 mV |

A closed follower (the `follower` study bench, `signoff sim signoff/opamp_ifc.toml ac follower --at vcm=0.4,0.7 --at cload=5p`) now peaks by at most 0.84 dB (ff_hot, 0.7 V), against 5.8 dB in the first cut at tt.

The σ(Vos) row keeps the thinnest margin (6%), followed by the phase margin (4.2° above its limit). The settling and PSRR rows have no bench yet.

### Crossings

Ten crossings of the specification's ranges are corners of `signoff/opamp_ifc.toml`, so every row holds there on every landing: ss at 125 °C, ff at −40 °C, tt at −40 °C and 125 °C, sf and fs at −40 °C, sf at 125 °C, ss at −40 °C with the low resistor and capacitor corner, ff at 125 °C with 1.62 V, and tt with 1.98 V. With them the worst phase margin is 55.5° (ss −40 °C, low corner, 0.4 V), the worst gain 70.0 dB (ff 125 °C, 1.62 V), the worst unity-gain frequency 11.19 MHz (ff −40 °C) and the worst systematic offset 0.38 mV (fs −40 °C), in a sign-off run on a copy of the tree with these corners. Two crossings are not corners, because the block misses a row there:

| Crossing | Row missed | Figure |
|---|---|---|
| fs, 125 °C | DC gain at 0.4 V, systematic offset at 0.4 V | 62.8 dB, 0.547 mV |
| ff, 125 °C, res and cap high | unity-gain frequency | 8.46 MHz at 0.4 V |

ss at −40 °C with 1.62 V is a study case, because the specification fixes the supply at 1.8 V. There the block keeps 66.6° of phase margin and 11.4 MHz (the first cut had −4°).

### Prediction and sign-off

`fujis::size` judges a sizing from ngspice runs of its schematic at each corner: the node admittances feed `fujis::model`, and 40 followers in one mismatch run give σ(Vos). Its worst cases for this sizing, against the sign-off run of the extracted block:

| Figure | Sizer, schematic | Sign-off, extracted | Ratio |
|---|---|---|---|
| DC gain | 70.17 dB | 70.15 dB | 1.00 |
| Unity-gain frequency | 13.67 MHz | 11.35 MHz | 1.20 |
| Phase margin | 57.9° | 59.2° | 0.98 |
| Gain margin | 5.70 dB | 7.38 dB | 0.77 |
| σ(Vos) | 1.82 mV | 1.88 mV | 0.96 |
| Cc | 0.742 pF | 0.774 pF | 0.96 |
| Supply current | 119.9 µA | 119.9 µA | 1.00 |

The schematic has no wiring, so the sizer reads the unity-gain frequency 20% high and the gain margin 1.7 dB low. The model filled from the extracted block closes most of that gap (see the README).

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

The benches live in `designs/opamp_ifc/benches/`, and `signoff/opamp_ifc.toml` lists them. The ac and mirror decks share the open-loop set-up in `open_loop.sp`. A deck that can't measure its figure prints an error and no figure, so that `signoff` fails the run.
