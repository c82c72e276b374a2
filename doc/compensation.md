# Indirect and Miller compensation compared

`opamp_ifc` feeds the compensation current of Cc into the low-impedance node `inj` between the two series devices of its split mirror. `opamp_miller` is its rival: the same `pfet_01v8_lvt` input pair, an unsplit `nfet_01v8_lvt` mirror, the same `nfet_01v8_lvt` second stage and PMOS load style and the same reference, with Cc from `out` to node 1 through a zero-nulling resistor Rz, a `res_high_po_0p35` of the kit. The sizer of 2026-12-25 sized both with the same options, and the committed sizings are its results, except that three values of the `opamp_ifc` sizing were then set by hand for the unity-gain follower's own loop (see the `opamp_ifc` user guide, How this sizing was reached); the sizer of 2026-12-26, with its bounds, first cut and search rewritten, gives other sizings from the same commands, so `make size` fails for both files until they are sized again:

```tcl
fujis::size opamp -comp indirect_series -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m -passes 6 -jobs 7 -name opamp_ifc
fujis::size opamp -comp miller_rz -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m -passes 6 -jobs 7 -name opamp_miller
```

Both designs are judged by the same design rules at the same three corners and twelve crossings. For `miller_rz` the sizer starts the mirror at the shortest length whose area keeps half of the σ(Vos) variance at the limit, sets the second stage at the mirror's gate level, and starts Rz at (1 + CL/Cc)/gm2, which puts the left half-plane zero on the second pole. Its search moves Rz by the resistor's length as well. `opamp_miller` is never laid out. Its rows in `signoff/opamp_ifc.toml` are stretch rows, measured on the schematic at every corner of every landing.

## Side by side

The figures are at tt with 5 pF and the inputs at 0.4 V, on the schematic of each design, so that wiring favours neither. Cc over the corners comes from the `cc` and `miller_cc` benches at tt, ss_cold and ff_hot.

| Figure | `opamp_ifc` | `opamp_miller` | Run |
|---|---|---|---|
| Cc, drawn | 19.5 µm × 19.5 µm MIM | 16 µm × 16 µm MIM | sizings |
| Cc, tt / ss_cold / ff_hot | 0.772 / 0.869 / 0.681 pF | 0.522 / 0.588 / 0.459 pF | cc |
| Rz | none | 20.9 kΩ (L = 20 µm) | sizer |
| gm2 | 1.35 mS | 1.09 mS | sizer |
| f2, closed form | 70.5 MHz (full), 70.9 MHz (approximate) | 25.4 MHz | sizer |
| Zero, closed form | 50.4 MHz, left half plane (gmc/2πCc) | 15.3 MHz, left half plane | sizer |
| Non-dominant poles, exact model | 11.7 MHz, 25.9 MHz and a pair at 33.0 MHz (Q 1.15) | 8.5 MHz, 24.8 MHz and a pair at 45.2 MHz | sizer |
| Equivalent second pole, fun · tan(pm), predicted | 31.4 MHz | 27.4 MHz | sizer |
| Equivalent second pole, fun · tan(pm), simulated | 31.7 MHz | 28.9 MHz | ac |
| DC gain | 73.95 dB | 76.36 dB | ac |
| Unity-gain frequency | 12.07 MHz | 12.71 MHz | ac |
| Phase margin | 69.1° | 66.2° | ac |
| Gain margin | 6.86 dB | 10.98 dB | ac |
| 0.1% settling of a 0.5 V step, falling / rising output | 159.1 / 208.8 ns | 160.4 / 234.9 ns | settle |
| Slew rate, falling / rising output | 7.8 / 9.4 V/µs | 8.6 / 9.6 V/µs | settle |
| Overshoot, falling / rising output | 2.1 / 124 mV | 13.1 / 124 mV | settle |
| Supply current, reference included | 88.6 µA | 88.0 µA | dc |
| Capacitor area of Cc | 380 µm² | 256 µm² | sizings |

The non-dominant poles of the exact model are no single "f2" in either design. In `opamp_ifc` the paper's f2 and f3 merge into a complex pair, and the mirror, tail and injection nodes add real poles that nearly cancel against zeros. In `opamp_miller` the long mirror (20/8) puts a pole at 8.5 MHz, under fun, whose zero joins the tail's in a pair at 21.7 MHz, beside the Rz zero at 15.3 MHz. The equivalent second pole fun · tan(pm), the single pole that would give the same phase margin, is therefore the figure that compares the two designs' stability.

## Rows over the corners

Every row of the specification holds for both designs at the three corners and the ten crossings that are corners of `signoff/opamp_ifc.toml`. The worst case of each, `opamp_ifc` on its extracted block (signed off) and `opamp_miller` on its schematic (stretch rows), both from the sign-off run of 2026-12-26:

| Row | Limit | `opamp_ifc`, extracted | `opamp_miller`, schematic |
|---|---|---|---|
| DC gain | at least 65 dB | 68.42 dB | 65.38 dB |
| Unity-gain frequency | at least 10 MHz | 10.45 MHz | 11.90 MHz |
| Least phase margin | at least 55° | 64.9° | 60.1° |
| Gain margin | at least 6 dB | 6.69 dB | 9.45 dB |
| σ(Vos), 40 samples | at most 2 mV | 1.72 mV | 1.57 mV |
| Systematic offset | at most 0.5 mV in magnitude | −0.419 mV | 0.495 mV |
| Supply current | at most 200 µA | 129.8 µA | 128.9 µA |
| Cc | at most 1 pF | 0.912 pF | 0.588 pF |

## Runs

| Run | Command |
|---|---|
| sizings | the two commands above (2026-12-25), whose output is `designs/opamp_miller/sizing.tcl` and, with three values set by hand, `designs/opamp_ifc/sizing.tcl` |
| sizer | `fujis::size::evaluate` of each committed sizing at tt, the sizer's evaluation with the model filled from the schematic's node admittances |
| ac | `signoff sim signoff/opamp_ifc.toml ac miller_ac --corner tt --schematic --at cload=5p --at vcm=0.4,0.7` |
| settle | `signoff sim signoff/opamp_ifc.toml tran miller_tran --corner tt --schematic --at cload=5p` |
| dc | `signoff sim signoff/opamp_ifc.toml dc miller_dc --corner tt --schematic --at vcm=0.4,0.7` |
| cc | `signoff sim signoff/opamp_ifc.toml cc miller_cc --corner tt,ss_cold,ff_hot --schematic` |
| sign-off | `signoff run signoff/opamp_ifc.toml` (SIGNOFF PASS on 2026-12-26 with both cells) |

The `tran` and `miller_tran` benches run each design at a gain of −1 around 0.55 V, with 1 pF from the input to `inn` and 1 pF from `inn` to `out`, both biased at DC through 1 GΩ. The input steps from 0.3 V to 0.8 V at 1 µs and back at 3 µs, so the output falls from 0.8 V to 0.3 V and rises again, and both inputs of the amplifier stay at 0.55 V outside the edges. A follower is not used, because its inputs would have to move by 0.5 V, beyond the 0.4 V to 0.7 V over which the specification holds the amplifier. Each edge is timed from the input step's 50% point to the last time the output leaves a band of 0.5 mV around the value that it holds 1.95 µs later, and the deck refuses a window in which the output still moves by more than 50 µV over its last 200 ns.

A hand estimate of the rising edge of `opamp_ifc` checks the settle run. The feedback factor is 1 pF/(1 pF + 1 pF + 0.41 pF) = 0.42 with the input capacitance that the sizer reports (408 fF), so the loop crosses at 0.42 × 12.07 MHz = 5.01 MHz and τ = 31.8 ns. The amplifier slews at 9.35 V/µs until the error falls to 9.35 V/µs × 31.8 ns = 0.30 V, which takes 22 ns, and then settles linearly from 0.30 V to 0.5 mV in 31.8 ns × ln(594) = 203 ns, 225 ns in all against 208.8 ns simulated. The same estimate gives 216 ns for `opamp_miller` (442 fF of input capacitance) against 234.9 ns.

## Does Cc shrink by 4 to 10 times?

Not on this kit at this specification. The Miller design needs 0.68 times the Cc of the indirect design (0.588 pF against 0.869 pF at ss_cold, both on the schematic) and 0.67 times its capacitor area, at about the same supply current (88.0 µA against 88.6 µA at tt) and with 4.1 dB more gain margin.

The paper's argument is that a Miller capacitor must grow until the right half-plane zero and the second pole leave enough phase margin, and that CL must stay well under gm2·Cc/gm1, which its loads of up to 30 pF make hard. Here Rz turns that zero into a left half-plane zero at 15.3 MHz, and 1.09 mS of gm2 puts the second pole near 25 MHz with 5 pF, so Cc is left to set fun. Both designs reach about the same fun with about the same gm1 (50.3 µS and 52.4 µS at tt), and the Miller search cut the Cc side from 18 µm to 16 µm while the sized design kept at least 59.7° of phase margin over the three corners and ten crossings that it aims at. In the indirect design Cc is held up by its stability instead: the non-dominant pair near 33 MHz with Q 1.15 leaves a gain margin of 6.86 dB at tt (6.69 dB at the worst signed-off corner, extracted), the sizer's search of 2026-12-25 found no smaller Cc that lowered the cost, and the follower's own loop, which returns through the mirror, took Cc from 19 µm to 19.5 µm a side. With a 5 pF load the Miller design with Rz is therefore the smaller one.

What the indirect design keeps is a compensation without a resistor whose value moves with the resistor corner and temperature (Rz sits at the top of the sizer's list of lengths), and a settling time on the schematic 11% shorter than the Miller design's (208.8 ns against 234.9 ns). `fujis::verify` can fit the indirect design's response, but not the Miller design's, whose mirror pole under fun and three zeros near it the fitted form of one pole, one zero and a pair can't hold (the test `verify-miller-tt`, a listed miss).
