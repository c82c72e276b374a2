# ptat_core topology

# Terminals are drain, gate, source and body for each device, and r0, r1 and body for
# each resistor. The amplifier is one instance of opamp_ifc with its pins in the order
# inp inn out vdd vss.
#
# mjb puts an n+ junction on b, the one core node without one. Without it ngspice finds
# operating points with b tens of kilovolts below vss, where the voltage coefficient of
# res_xhigh_po turns the resistor negative.
set topology {
    name ptat_core
    title "weak-inversion PTAT core driven by opamp_ifc"
    ports {a b c g vdd vss}
    models {nfet_01v8 pfet_01v8 res_xhigh_po_0p35}
    mosfets {
        mpa  {a   g   vdd vdd}
        mpb  {b   g   vdd vdd}
        md1  {a   a   vss vss}
        md8  {c   c   vss vss}
        mjb  {b   vss vss vss}
        msp  {st  vss vdd vdd}
        msn  {st  a   vss vss}
        mss  {vdd st  a   vss}
    }

    capacitors {}

    resistors {
        rptat {b c vss}
    }

    instances {
        amp {cell opamp_ifc pins {b a g vdd vss}}
    }
}
