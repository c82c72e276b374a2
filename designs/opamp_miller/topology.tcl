# opamp_miller topology

# Terminals are drain, gate, source and body for each device, top plate then
# bottom plate for each capacitor, and r0, r1 and body for each resistor.
set topology {
    name opamp_miller
    title "two-stage amplifier with Miller compensation and a zero-nulling resistor"
    ports {inp inn out vdd vss}
    models {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt cap_mim_m3_1 res_high_po_0p35}
    mosfets {
        m1    {d1   inn  tail tail}
        m2    {n1   inp  tail tail}
        m3    {d1   d1   vss  vss}
        m4    {n1   d1   vss  vss}
        m6    {out  n1   vss  vss}
        m7    {out  vbp  vdd  vdd}
        mtail {tail vbp  vdd  vdd}
        mpa   {na   vbp  vdd  vdd}
        mpb   {nb   vbp  vdd  vdd}
        mpt   {ta   vbp  vdd  vdd}
        mna   {na   na   vss  vss}
        mnb   {nb   na   nr   vss}
        mra   {vbp  na   ta   ta}
        mrb   {nm   nb   ta   ta}
        mrm   {nm   nm   vss  vss}
        mro   {vbp  nm   vss  vss}
        msp   {st   vss  vdd  vdd}
        msn   {st   na   vss  vss}
        mss   {vbp  st   vss  vss}
    }

    capacitors {
        cc {z   out}
        cm {nb  vbp}
    }

    resistors {
        rz   {n1 z   vss}
        rref {nr vss vss}
    }
}
