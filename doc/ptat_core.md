# ptat_core user guide

`ptat_core` is the PTAT core of the temperature monitor. Two branches of diode-connected `nfet_01v8` devices in weak inversion, with an 8:1 size ratio, carry equal currents from a `pfet_01v8` mirror. One `opamp_ifc` holds the small diode's node `a` at the level of node `b`, the top of the resistor `rptat` whose bottom `c` is the large diode, so that the resistor carries the difference of the two gate-source voltages, n·(kT/q)·ln 8. You read the temperature from that PTAT voltage, V(b) − V(c), after a one-point trim at 27 °C.

The core is judged on its schematic, with the real amplifier from its netlist, until its layout is drawn in the next release.

## Ports

| Port | Direction | Description |
|---|---|---|
| `a` | output | forced node of the 1× diode, the amplifier's `inn` |
| `b` | output | forced node at the top of `rptat`, the amplifier's `inp` |
| `c` | output | bottom of `rptat` and node of the 8× diode; V(b) − V(c) is the PTAT voltage |
| `g` | output | gate line of the PMOS mirror, the amplifier's output; a further `pfet_01v8` 4/2 unit on it copies the branch current |
| `vdd` | supply | 1.8 V |
| `vss` | supply | ground and substrate |

## Devices

The sizing in `designs/ptat_core/sizing.tcl` is written by `fujis::size ptat -ratio 8 -res res_xhigh_po_0p35 -ibranch 12u -amp opamp_ifc -name ptat_core`, and `tclsh tcl/netlist.tcl ptat_core` writes the netlist `designs/ptat_core/ptat_core.spice` from it and from `designs/ptat_core/topology.tcl`. Every unit is its own instance.

| Device | Type | W/L (µm), fingers | Units | Role |
|---|---|---|---|---|
| `md1` | `nfet_01v8` | 40/2, 4 | 4 | 1× diode on `a` |
| `md8` | `nfet_01v8` | 40/2, 4 | 32 | 8× diode on `c` |
| `rptat` | `res_xhigh_po_0p35` | L = 2.02 | 2 in parallel | PTAT resistor from `b` to `c`, 7.33 kΩ at tt and 27 °C |
| `mpa`, `mpb` | `pfet_01v8` | 4/2 | 2 each | mirror into `a` and `b`, near a gm/ID of 7 |
| `xamp` | `opamp_ifc` | | 1 | forces V(a) = V(b), `inp` on `b`, `inn` on `a`, output on `g` |
| `msp` | `pfet_01v8` | 0.42/8 | 1 | start-up pull-up of `st` |
| `msn` | `nfet_01v8` | 40/2, 4 | 4 | copy of `md1` that pulls `st` down once the core runs |
| `mss` | `nfet_01v8` | 1/1 | 1 | lifts `a` while `st` is high |
| `mjb` | `nfet_01v8` | 1/1 | 1 | off device whose drain puts an n+ junction on `b` |

The 4 + 32 diode units form a 6 × 6 array with `md1` in the centre 2 × 2, which is the common-centroid arrangement for the layout.

`mjb` is there for the simulator as much as for the circuit. Without a junction on `b`, ngspice settled the core with `b` near −20 V or +8 V and `c` near 2 V at some temperatures, in DC sweeps and in a transient started with `uic`, because the voltage coefficient of `res_xhigh_po` makes the resistor's current grow faster than its voltage far outside the operating range. With `mjb` the plain operating point lands on the core's on state at every corner, but a DC sweep in temperature under the kit's `hsa` compatibility mode still fell into such roots, so the benches start the core from a supply ramp at every temperature.

## Sizing rules

The sizer works from its own tables of `nfet_01v8` and `pfet_01v8` at tt, ss and ff, each at −40 °C, 27 °C and 125 °C, and from the resistor's units measured at every corner and temperature. The `fujis` package user guide gives its options and result.

- The diode units are k² for `md1` and 8·k² for `md8`, and the sizer takes the largest k whose forced nodes stay from 0.45 V to 0.7 V at every corner and temperature. At 12 µA a branch, 1 unit gives 0.556 V to 0.653 V, 4 units 0.470 V to 0.601 V and 9 units 0.424 V to 0.573 V, so it takes 4. The lowest node sits at ff, 125 °C with the low resistor corner, where the diodes' VGS is lowest.
- `rptat` is two parallel units whose resistance at tt and 27 °C equals the diodes' ΔVGS at 12 µA over 12 µA.
- The mirror runs in strong inversion. A weak-inversion mirror gives the core's loop a feedback factor gm_p·R = (n_n/n_p)·ln 8, about 2 at any current, so the core would cross near twice the amplifier's unity-gain frequency, above its node poles. At a gm/ID near 7 the feedback factor is 2·V_PTAT/Vov, 0.52 to 0.62, and the core crosses below the amplifier's unity-gain frequency without a compensation capacitor. This is the core's compensation.
- The branch current is 12 µA at tt, 27 °C. It sets the node level at the hot corner together with the diodes, and it keeps the node poles (gm/C of the diodes) above the crossing.

## Sign-off

`signoff run signoff/ptat_core.toml` runs four benches at tt (27 °C), ss (−40 °C, high resistor and capacitor corner) and ff (125 °C, low corner), each on the schematic. The `loop` and `trim` benches read one sweep (`designs/ptat_core/benches/sweep.sp`), which starts the core from a supply ramp at every temperature from −40 °C to 125 °C in 5 °C steps with 27 °C added, fails when a node still moves by more than 20 µV in the last 5 µs, and writes the four nodes to `sweep.data`. It runs at a reltol of 1e-4, because at ngspice's default of 1e-3 the forced nodes wander by up to about 25 µV after 35 µs with some amplifier sizings (test `ptat-sweep-default-tolerance`). `designs/ptat_core/benches/figures.tcl` then prints each bench's figures.

| Bench | Deck | Figures |
|---|---|---|
| `startup` | `designs/ptat_core/benches/startup.sp`: the operating point, found again by a supply ramp when Newton iteration misses the on state (under 10 mV of PTAT voltage or a node off the rails), then a supply ramp from 0 V over 10 µs, read from 55 µs to 60 µs | `core_ratio`, the PTAT voltage after the ramp over its operating-point value, `settled_us`, the last time outside its 5% band, and `vdd_start_v`, the supply at the ramp's start |
| `loop` | the sweep | `error_mv`, the largest \|V(b) − V(a)\|, and `node_min_v`, `node_max_v`, `gate_min_v`, `gate_max_v` |
| `stability` | `designs/ptat_core/benches/stability.tcl`: the amplifier's output moved to a net of its own and Tian's two-injection probe placed between it and `g`, with the whole core connected | `pm_deg`, `pm_min_deg`, `ugf_mhz`, `loop_db`, `crossings` |
| `trim` | the sweep | `error_c`, the largest \|T_est − T\| with T_est = V(T)·300.15 K/V(27 °C) − 273.15, and `vptat_mv`, `slope_uv_per_k` |

The figures below come from `signoff run signoff/ptat_core.toml` on the committed sizings of the core and the amplifier (2026-12-26). Every row is judged on the schematic, and each binding row stays in `signoff/pending` until the layout exists.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup (core_ratio) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| loop_error | at most 1 mV | 0.170 mV | 0.206 mV | 0.365 mV |
| node_min | at least 0.4 V | 0.473 V | 0.480 V | 0.467 V |
| loop_pm | at least 45° | 73.6° at 5.51 MHz | 77.5° at 5.27 MHz | 71.0° at 5.95 MHz |
| trim_error, stretch | at most 1 °C | 6.22 °C | 5.79 °C | 6.69 °C |
| trim_error_offset, stretch, 40 samples at tt | at most 3 °C | 3.59 °C to 9.25 °C | | |

The start-up settles into its 5% band 7.4 µs to 8.5 µs after the ramp begins. Over −40 °C to 125 °C the forced nodes span 0.467 V to 0.595 V, inside the amplifier's proven input range of 0.4 V to 0.7 V, and the mirror's gate, which is the amplifier's output, spans 0.442 V to 0.568 V. At that output level the core's loop keeps 63 dB to 69 dB of DC gain.

## Prediction and simulation

The sizer's predictions come from `make size` of 2026-12-26, which writes the committed sizing again around the committed amplifier, and the simulated figures from the signoff run above. The loop is predicted at each corner's own temperature.

| Figure | Predicted | Simulated | Ratio |
|---|---|---|---|
| PTAT voltage, tt, 27 °C | 87.91 mV | 87.72 mV | 1.002 |
| PTAT slope, tt, −40 °C to 125 °C | 276.7 µV/K | 276.1 µV/K | 1.002 |
| Lowest node, ff, 125 °C | 0.470 V | 0.467 V | 1.005 |
| Highest node, ss, −40 °C | 0.601 V | 0.595 V | 1.010 |
| Loop crossing, tt / ss_cold / ff_hot | 5.06 / 4.82 / 5.47 MHz | 5.51 / 5.27 / 5.95 MHz | 0.91 to 0.92 |
| Loop phase margin, tt / ss_cold / ff_hot | 63.2° / 65.1° / 62.8° | 73.6° / 77.5° / 71.0° | 0.84 to 0.88 |
| Loop gain at 1 Hz, tt | 68.8 dB | 67.9 dB | |

The loop model takes the amplifier's output resistance at its 5 pF load, which places a pole of 14.5 MHz to 19.8 MHz on the gate line, so it reads the margin 8° to 12° low. The node poles it reports are 12 MHz to 17 MHz at `a` and 3.9 MHz to 5.4 MHz at `c`, where the 32 units of `md8` hold most of the capacitance. Because the resistor sits between `b` and `c`, the pole at `c` only moves the difference Z_b − Z_a from R to R − 1/gm and back, which costs little phase.

## Trim error

The one-point trim removes a gain error of the PTAT voltage and nothing else. At tt the error without mismatch runs from +6.2 °C at −40 °C through zero at 27 °C to −2.9 °C at 125 °C (the `trim` bench's sweep at tt):

| Temperature (°C) | −40 | −25 | −10 | 5 | 20 | 35 | 50 | 65 | 80 | 95 | 110 | 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Error, tt (°C) | 6.22 | 4.33 | 2.78 | 1.50 | 0.43 | −0.45 | −1.17 | −1.75 | −2.21 | −2.56 | −2.80 | −2.92 |
| Error, ss_cold (°C) | 5.79 | 4.03 | 2.57 | 1.38 | 0.40 | −0.41 | −1.06 | −1.58 | −1.98 | −2.29 | −2.49 | −2.58 |
| Error, ff_hot (°C) | 6.69 | 4.68 | 3.02 | 1.63 | 0.47 | −0.49 | −1.28 | −1.92 | −2.42 | −2.79 | −3.03 | −3.11 |

The PTAT voltage rises by 276 µV/K but measures 87.7 mV at 27 °C, about 4.9 mV above 276 µV/K times 300.15 K. That offset comes from `md1`, which works at an inversion coefficient near 0.3 at 12 µA and so gives a ΔVGS about a fifth above n·(kT/q)·ln 8. The resistor's negative temperature coefficient raises the branch current from 9.5 µA at −40 °C to 15.8 µA at 125 °C, which moves `md1` further toward moderate inversion when hot and bends the curve. Deeper weak inversion would cut both, but it lowers the forced nodes, and 0.45 V at ff, 125 °C is what sets the inversion level here. Level-shift resistors under both diodes, which would free the inversion level from the node floor, were tried in scratch runs outside the project: one variant gave 4.7 °C at tt with 88° of margin, but it moved a node to 2.6 V at ss, −40 °C, and another gave 3.4 °C with a second and third crossing at 34° to 36°. Neither is built.

### Mismatch

The `trim_error_offset` row runs the same sweep at tt over 40 mismatch samples with every device mismatched. `make ptat-study` (`designs/ptat_core/benches/study.tcl`) reruns the signoff run's 40 sample decks twice more, once with the mismatch of the amplifier's devices alone and once with the core's devices alone, by setting `MC_MM_SWITCH` on each subcircuit's own line. The figures below come from that study on the signoff run of 2026-12-26.

| Mismatch of | Trim error, least | Median | Worst (sample) | σ of V(b) − V(a) at 27 °C |
|---|---|---|---|---|
| none (tt) | 6.22 °C | | | 0 (−0.046 mV offset) |
| every device | 3.59 °C | 6.29 °C | 9.25 °C (7) | 1.52 mV |
| the amplifier's devices | 3.76 °C | 6.02 °C | 9.10 °C (7) | 1.52 mV |
| the core's devices | 5.10 °C | 6.22 °C | 7.61 °C (15) | 0.001 mV |

The amplifier's offset explains most of the spread. It adds to the PTAT voltage, so after the trim it moves the error by (27 °C − T)/V(27 °C) per volt of offset, 0.76 °C per mV at −40 °C and −1.12 °C per mV at 125 °C. An offset that raises V(b) adds to the error at −40 °C, where the curvature already puts +6.2 °C, and sample 7, with 4.0 mV, reaches 6.22 + 0.76 × 4.0 = 9.3 °C. An offset of the other sign first cancels part of the cold end's error, which is why the least error falls to 3.6 °C. The core's own devices (the mirror, the diodes and the resistor units) move the error by −1.1 °C to +1.4 °C about its nominal value.

The amplifier's systematic offset at the core's levels is small. V(b) − V(a) is −0.046 mV at tt, 27 °C and at most 0.37 mV over the corners and temperatures (row loop_error). Reading the PTAT voltage as V(a) − V(c), which leaves the offset out, gives 6.60 °C at tt in place of 6.22 °C, so the systematic offset happens to help by 0.38 °C.

A larger input pair lowers the offset but not the curvature. `fujis::size opamp` judged the amplifier at tt with its pair changed and every other device as committed (40 followers in one mismatch run, the same study):

| Pair units a side (3.5/4) | σ(Vos) at tt | Worst of 40 samples, estimated |
|---|---|---|
| 3 | 2.60 mV | 10.6 °C |
| 6 (committed) | 1.83 mV | 9.3 °C |
| 12 | 1.45 mV | 8.6 °C |

The estimate is 6.22 °C + 0.76 °C/mV × 2.2 σ, taking 2.2 σ as the largest offset among 40 samples, as in the signoff run (1.52 mV σ, 4.0 mV largest). Even an offset-free amplifier leaves the 6.2 °C of curvature, so the 3 °C stretch row needs the curvature removed first.

## Open items

| Item | State |
|---|---|
| Layout of `ptat_core` | next release; until then the rows startup, loop_error, loop_pm and node_min hold on the schematic and stay in `signoff/pending` |
| trim_error, at most 1 °C without mismatch | missed: 5.79 °C to 6.69 °C |
| trim_error_offset, at most 3 °C over 40 samples | missed: 3.59 °C to 9.25 °C |
| Amplifier's rows at the core's output level (0.44 V to 0.57 V) | not a bench of `signoff/opamp_ifc.toml` yet |
