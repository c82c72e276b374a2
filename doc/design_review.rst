Design review of opamp_ifc
==========================

The architecture of the first release was reviewed before design work by reviewers who
had no part in it. Each row below gives the failing case that they showed, its
severity, the fix, and the test or run that covers it. Rows 1 to 12 come from
the first review, row 13 from a second review of the design, rows 14 to 22
from a review of the benches and tests that landed with the first cut, and rows
23 to 27 from the review of the first cut's lessons (its findings 13 to 17), and rows
28 to 31 from the review of the signed-off block's lessons (its findings 18 to 21). A row
whose test or run does not exist yet says so, and the pending row ``fujis:design_review``
stands until every row has one.

Figures named "signoff run" come from ``signoff run signoff/opamp_ifc.toml`` on
the extracted block: the first cut where a row says so, and otherwise the block
that ``fujis::size`` sized from the tables (its run of 2026-12-25, before the
layout repairs that the ``opamp_ifc`` user guide lists under Layout, which moved
the worst unity-gain frequency to 10.62 MHz and the least phase margin to 60.7°).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ``pfet_01v8`` input pair needs 1.06 V to 1.39 V of source-gate
       voltage at 5 µA, so with the inputs at 0.7 V its source would sit at
       or above 1.8 V. The regulating amplifier of the reference senses nodes
       near 0.7 V and fails the same way.
     - high
     - Both pairs are ``pfet_01v8_lvt`` in an n-well tied to their source.
     - Rows dc_gain, ugf and pm at 0.7 V and ss_cold in the signoff run
       (82.0 dB, 10.74 MHz, 74.0°). The tables tests
       ``tables-pfet-svt-headroom`` and ``tables-pfet-lvt-headroom`` give
       1.243 V for ``pfet_01v8`` 20/2 at 5 µA and 0.783 V for
       ``pfet_01v8_lvt`` at ss −40 °C.
   * - 2
     - The input range of 0.4 V to 0.7 V missed the PTAT core's low end, and
       a follower bench with the output at the input level measures the
       output stage rather than the amplifier in use.
     - medium
     - The rows hold at 0.4 V and 0.7 V, and the ac bench holds the output at
       0.9 V. The mirror is ``nfet_01v8_lvt`` so that the pair's drains stay
       low enough at ff_hot and 0.4 V.
     - Rows at 0.4 V and ff_hot in the signoff run (68.7 dB, 61.5° for the
       block that the sizer sized), and ten crossings that are corners of the
       configuration. fs 125 °C at 0.4 V misses DC gain (61.6 dB), and the
       ptat_core loop bench does not exist yet.
   * - 3
     - With ``res_xhigh_po`` the reference current at ff_hot is 2.2 to 2.9
       times its typical value, which breaks the 200 µA supply limit.
     - high
     - The reference resistor is ``res_high_po_0p35`` (tc1 +0.514e-3/K). The
       reference current spreads from 0.73 to 1.47 times its typical value.
     - Row idd in the signoff run (119.9 µA at ff_hot), and the
       prediction-to-sign-off table of the ``opamp_ifc`` user guide, which
       compares the sizer's supply current with the signoff run at each of
       the thirteen corners (ratio 1.00 at each).
   * - 4
     - fun falls to 0.65 to 0.7 of its typical value at ss_cold, so a design
       sized from ideal bias and nominal Cc misses 10 MHz there.
     - high
     - fun was set at ss_cold with the reference in the loop and Cc at its
       high corner (11.7 MHz in the hand calculation).
     - Row ugf in the signoff run (10.76 MHz at ss_cold), and the
       prediction-to-sign-off table of the ``opamp_ifc`` user guide (the sizer
       reads fun 5% to 7% high from the schematic at each corner).
   * - 5
     - A long triode device puts the mirror pole below fun and costs phase
       margin.
     - high
     - Not met by a fixed ratio (row 23). In the first cut the mirror pole
       lay at 1.1 to 2.0 times fun, where the pole and its zero form a
       doublet, and the phase margin held. ``fujis::model`` holds the mirror
       node among its exact roots.
     - Row pm at every corner in the signoff run (60.9° or more), the
       ``mirror`` study bench on the first cut (11.8 MHz to 24.8 MHz), and the model test
       ``model-block-tt``, which predicts the extracted block at tt from its
       measured node admittances.
   * - 6
     - Equation (3) with three real poles does not describe the circuit,
       whose non-dominant poles form a complex pair.
     - high
     - ``fujis::model`` predicts from the exact roots of the full nodal model
       and reports the non-dominant pair as fn and Q. ``fujis::verify`` fits
       a dominant pole, a zero and a complex pair to the ngspice AC data and
       to the model's own response in the same band, compares fn² with
       f2·f3, measures gmc by AC injection into ``inj`` and takes Cc from the
       ``cc`` bench.
     - The model tests ``model-notes-pair`` (58.6 MHz, Q 1.22 where
       equations 6 and 7 give real poles), ``model-pair-by-hand`` and
       ``model-against-ngspice-series`` (exact roots against an ngspice AC run
       of the same model within 2%). The verify tests ``verify-fit-paper``
       and ``verify-fit-paper-real`` recover the exact roots of the Fig. 4
       deck in ngspice, with a complex and with a real pair, within 2%, and
       ``make verify`` runs ``fujis::verify`` at the three corners on the
       schematic and on the extracted block (every ratio within 1.5; see the
       ``opamp_ifc`` user guide).
   * - 7
     - Exchanging CL and C1 in f2 is invisible on the block.
     - high
     - A model test at a constructed point with Rc·Cc at or above R1·C1.
     - The model test ``model-exchange`` at the exchange point, and the fault
       ``f2_swap`` in the signoff run, which the test catches.
   * - 8
     - Exchanging the split lengths keeps the bottom device in triode, and a
       saturated bottom device leaves the phase margin intact.
     - high
     - The fault is a real change of region, caught by the operating-point
       check of ``fujis::verify``.
     - The fault ``triode_swap`` in the signoff run: m3b and m4b become
       ``nfet_01v8`` under the low-threshold top devices, and the
       operating-point check of ``fujis::verify`` finds m4b in saturation at
       every corner (VDS 142.6 mV against VDSAT 80.4 mV at tt, 0.4 V), while
       none of its 84 ratios leaves 1.5. On the present block m4b keeps VDS
       55 mV against VDSAT 83 mV at tt.
   * - 9
     - Cutting Cc to a third is least likely to fail at ss_cold.
     - medium
     - The sizer predicts the margin after the cut at every corner.
     - The fault ``cc_third`` in the signoff run (Cc of 11 µm × 11 µm in
       place of 19 µm × 19 µm): the phase margin fails at all 13 corners
       and both levels, from 11.1° at ff_hot to 20.5° at ss_cold, which is
       the highest, as the row says. The sizer's evaluation of the same
       sizing on the schematic predicts 4.9° to 16.2° (ss_cold 14.7° and
       16.2°, tt 9.9° and 10.3°, ff_hot 5.2° and 4.9°).
   * - 10
     - Tables at L of 0.5 um to 2 um can't size a pair that needs about
       200 um² a device.
     - medium
     - The project's tables reach 8 um. The sizer chose L = 4 um for the
       pair (84 um² a side), and the regulating amplifier uses L = 8 um.
     - Row sigma_vos in the signoff run (1.75 mV). ``make tables`` builds
       L = 0.5 µm to 8 µm, and the tables test ``lookup-length-outside``
       refuses a length without a table, as does the sizer test
       ``size-length-outside``.
   * - 11
     - The PTAT core's own loop has no phase margin with 1 µA branches.
     - high
     - A stability bench and a binding row of 45° for ptat_core.
     - The ``stability`` bench breaks the loop at the amplifier output with
       Tian's probe (checked against a loop of known margin in
       ``tests/ptat_stability.test``). The row loop_pm holds on the
       schematic at the three corners, 70.5° at worst (ff_hot), in
       ``signoff run signoff/ptat_core.toml``. It stays pending until the
       layout of ptat_core exists.
   * - 12
     - The fixes of rows 1, 5 and 10 do not close together.
     - high
     - The sizer weighs them in one cost at every corner. It gives the pair
       84 um² a side and the mirror 80 um² (top) and 160 um² (bottom) a
       side. σ(Vos) reaches 1.75 mV and the mirror pole rule of row 5 is
       given up.
     - Rows sigma_vos and pm in the signoff run (1.75 mV, 60.9°). The sizer
       reports the rules that bind (ugf, pm, gm, cc and sigma_vos for the
       committed sizing, from the schematic; the sizer tests
       ``size-reach-*`` refuse a limit missed at the specification's
       corners).
   * - 13
     - The regulated-drain loop of the reference had no compensation that
       anyone had checked. In an early sizing of this cut, with 0.5 pF of
       Miller capacitance and a 3 µA regulating amplifier, the loop crossed
       unity near 4 MHz with −2° to −5° of phase margin on the schematic,
       while the ac, dc and offset benches still passed.
     - high
     - The Miller capacitor cm (0.66 pF) from ``nb`` to ``vbp`` and a slow
       regulating amplifier (0.5 µA tail, 2/8 pair).
     - The ``refloop`` bench breaks the loop at the regulating amplifier's
       output with the bias line connected, and the project's row ref_pm
       holds 45° at the three corners (70.1° at ff_hot in the signoff run).
       Its tests check the probe against a loop of known margin.
   * - 14
     - The start-up bench passed without its supply ramp, and with the
       start-up device removed, because the stand-in reference ignored
       ``vdd``.
     - high
     - The deck prints the supply at t = 0 (``vdd_start_v``) and refuses a
       reference under 10 mV at its operating point. The stand-in stays off
       unless the supply rises from 0 V.
     - Tests ``bench-startup-no-ramp`` (ratio 0 without the ramp) and
       ``bench-startup-no-branch`` (ratio 0.239 on the schematic without
       msp, msn and mss).
   * - 15
     - The last-crossing test of ``refloop.tcl`` could not fail, because its
       loop crossed 0 dB once, and no bench judged the worst of several
       crossings.
     - medium
     - The ac deck and ``refloop.tcl`` print the crossing count and the
       smallest margin over all crossings (``pm_min_deg``), and the project
       row pm_min holds it at 55°.
     - Tests ``refloop-last-crossing``, ``refloop-first-worse``,
       ``crossings-ac-last-worse`` and ``crossings-ac-first-worse`` on loops
       that cross three times in each order.
   * - 16
     - The cc deck printed 0 pF for a cell without ``inj``, which meets the
       1 pF maximum.
     - high
     - The cc, dc, offset and startup decks print an error and no figure for
       a missing node, a zero probe current or an open loop.
     - Tests ``bench-cc-no-inj``, ``bench-cc-floor``, ``bench-dc-no-supply``,
       ``bench-offset-open-loop`` and ``bench-startup-no-node``, with a case
       just past each floor.
   * - 17
     - The stand-ins drove ``out`` from an ideal source, so a deck with a
       tenth of the load or the output at 0.6 V passed.
     - medium
     - The stand-in has a 15.9 kΩ output resistance, and the ac deck prints
       the output level ``out_v``.
     - Tests ``bench-ac-load-cut`` and ``bench-ac-out-level-moved``.
   * - 18
     - A test compared the extracted and schematic ac runs through
       ``signoff``, which re-checked what ``signoff`` judges.
     - low
     - The test is removed. The project keeps the comparisons of figures that
       ``signoff`` does not re-simulate.
     - Tests ``figures-cc-hand`` (schematic Cc within 2% of the kit
       constants) and ``figures-ugf-hand`` (fun within 10% of the schematic
       ugf).
   * - 19
     - The ``opamp_ifc`` guide quoted figures without the run behind them and
       a ``mirror`` command that failed.
     - low
     - The guide names the run behind each figure and adds the systematic
       offset and the mean of the offset samples.
     - The runs table of the ``opamp_ifc`` user guide.
   * - 20
     - The repository held one design only.
     - medium
     - Each block has its own folder under ``designs/`` with its topology,
       sizing, netlist, layout generator and benches, and ``make check`` runs
       every configuration in ``signoff/``, ptat_core included.
     - ``signoff run signoff/ptat_core.toml`` in ``make check`` (SIGNOFF OPEN
       on its pending rows).
   * - 21
     - Moving the gate of mra from ``na`` to ``inn`` passed every row,
       because the reference then regulates ``nb`` to the input level.
     - high
     - The ``bias`` bench measures the reference current at inputs of 0.4 V
       and 0.7 V, and the project row ref_input holds the change under 1%.
     - The fault ``mra_gate_inn`` in the signoff run (2.6% to 4.2% with the
       fault, under 0.001% without), and ``tests/faults.test``.
   * - 22
     - Near-identical procedures in the layout generator.
     - low
     - They are folded into one, with the same drawn layout (equal GDS and
       LEF).
     - ``tests/layout.test`` checks every unit placed once and the LEF size.
   * - 23
     - A mirror pole at 3 fun can't be held with σ(Vos) at 1.6 mV and Cc at
       0.8 pF, because the ratio scales as share·Cc·σ_mirror²/(g_d1/gm1).
     - high
     - The fixed pole ratio is dropped. The mirror node is in the exact-root
       model, and the sizer judges phase margin and gain margin from it at
       every corner, with targets given up one row at a time in the order of
       ``-yield``.
     - The model test ``model-block-tt`` and the sizer's rule report
       (``size-targets``, ``size-worst-first``, ``size-worst-second``).
   * - 24
     - Balancing ``n1`` with ``d1`` does not save the pair at fs 125 °C with
       the inputs at 0.4 V, where only 23 mV of headroom remain.
     - high
     - The sizer checks every device's region at every corner it is given,
       with 50 mV above VDSAT for saturated devices.
     - The sizer's region rule at the signed-off corners, and the ten
       crossings that are corners of the configuration. fs 125 °C is not a
       corner (``fujis:crossings``).
   * - 25
     - The small-signal values of the extracted block can't come from ``@m``
       probes, because ``signoff`` renumbers devices.
     - medium
     - The ``smallsignal`` study bench measures every model parameter by AC
       injection at the model's nodes, on the extracted block or the
       schematic, and ``fujis::model::fill`` maps it onto the model.
     - The model test ``model-block-tt``, and ``fujis::verify -extracted``
       in ``make verify``, which finds every transistor of the extracted
       netlist by its nets (test ``verify-match-nets`` on a renumbered netlist
       with drain and source swapped) and reads its VDS from node voltages.
   * - 26
     - The locked pending list refused the rows that new project rows would
       need.
     - medium
     - The locked list admits ``opamp_ifc:spec:gain_margin`` and
       ``opamp_ifc:spec:sys_offset``.
     - ``signoff lock`` in every run. Both rows are met by the re-sized block,
       so neither stands in the pending list.
   * - 27
     - The PTAT core's loop crosses near twice the amplifier's fun.
     - medium-high
     - The core is compensated on its own side, against the input capacitance
       and output resistance that the amplifier reports.
     - ``fujis::size opamp`` reports both at every corner (sizer test
       ``size-predictions``). ``fujis::size ptat`` runs the ``pfet_01v8``
       mirror at a gm/ID near 7, which brings the feedback factor to 0.52 to
       0.62, and predicts the loop from both values. The ``stability`` bench
       of ``signoff run signoff/ptat_core.toml`` gives one crossing at 5.34
       to 6.04 MHz with 70.5° to 77.2° on the schematic, and the row startup
       holds at the three corners (core_ratio 1.000).
   * - 28
     - A 10 pF bypass on ``vbp`` slows the reference's start-up about
       tenfold, because only the regulating amplifier's tail, gated by
       ``vbp`` itself, pulls the line once the start-up branch lets go.
     - high
     - The start-up branch stays on until the reference is near its
       operating current, or the regulating amplifier gets a start-up tail
       current of its own, and the ``startup`` bench reports the time to its
       5% band.
     - Not built. The bypass belongs to the issue that meets the settling
       and PSRR rows (``fujis:stretch:settling``, ``fujis:stretch:psrr``),
       which adds the time to the 5% band to the startup row of every corner.
   * - 29
     - The ``ac`` bench holds the output at 0.9 V, while the strong-inversion
       mirror of the PTAT core puts the amplifier's output near 0.5 V, where
       the second stage has less gain.
     - medium
     - The amplifier is judged in the core at the core's own output level.
     - The ``loop`` bench of ``signoff run signoff/ptat_core.toml`` reads
       the mirror's gate from 0.442 V to 0.568 V over −40 °C to 125 °C at the
       three corners, where the core's loop still has 63 dB to 69 dB of DC
       gain at 1 Hz (``stability`` bench, F0 0.52 to 0.62 in the sizer), and
       the row loop_error holds with 0.417 mV at worst (ff_hot). The
       amplifier's own rows at that output level are not a bench of
       ``signoff/opamp_ifc.toml`` yet.
   * - 30
     - A core of 4 × 40/2 diodes at 5.6 µA reaches 0.424 V at ff 125 °C,
       under the 0.45 V floor, and level-shift resistors cost loop margin.
     - medium
     - ``fujis::size ptat`` holds the forced nodes at 0.45 V or more at every
       corner and temperature, and raises the branch current with the
       diodes unchanged (12 µA at tt) instead of adding level shifts.
     - The row node_min of ``signoff run signoff/ptat_core.toml``: 0.467 V
       at ff_hot, 125 °C on the schematic, against the sizer's 0.470 V and
       the floor of 0.45 V (test ``ptat-size-node``).
   * - 31
     - At a fixed fun, Cc is set by gm1/(2π·fun) and not by CL, so a sweep
       of the load at a fixed specification is refused at 20 pF and 30 pF and
       flat in Cc where it sizes.
     - medium
     - The load study reports the largest load that meets every row for each
       design, and tests the paper's claim at equal supply current.
     - Not built. The load study belongs to the issue that sizes both
       compensations from 2 pF to 30 pF.
   * - 32
     - The pm row drives ``inp``; the follower's loop returns through
       ``inn`` and the mirror, 6° to 9° lower.
     - high
     - Row pm_loop, through Tian's probe.
     - Signoff run: 56.7° at worst (ss_cold_rclow); ``loop.test``.
