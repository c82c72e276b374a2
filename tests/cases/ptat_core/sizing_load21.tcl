# opamp_ifc sizing with 21 load units, one more than the committed sizing, and otherwise the
# same: a variant that signed off on its extracted block in a run of 2026-12-26, used to test
# the start-up bench of ptat_core with another amplifier

set sizing {
    devices {
        m1     {model pfet_01v8_lvt w 3.5 l 4 nf 1 units 6}
        m2     {model pfet_01v8_lvt w 3.5 l 4 nf 1 units 6}
        m3t    {model nfet_01v8_lvt w 20 l 1 nf 1 units 4}
        m3b    {model nfet_01v8_lvt w 20 l 4 nf 1 units 2}
        m4t    {model nfet_01v8_lvt w 20 l 1 nf 1 units 4}
        m4b    {model nfet_01v8_lvt w 20 l 4 nf 1 units 2}
        m6     {model nfet_01v8_lvt w 16.5 l 0.5 nf 1 units 9}
        m7     {model pfet_01v8 w 8 l 2 nf 1 units 21}
        mtail  {model pfet_01v8 w 8.4 l 2 nf 1 units 4}
        mpa    {model pfet_01v8     w 8    l 2   nf 1 units 2}
        mpb    {model pfet_01v8     w 8    l 2   nf 1 units 2}
        mpt    {model pfet_01v8     w 2    l 4   nf 1 units 1}
        mna    {model nfet_01v8     w 4    l 2   nf 1 units 1}
        mnb    {model nfet_01v8     w 4    l 2   nf 1 units 4}
        mra    {model pfet_01v8_lvt w 2    l 8   nf 1 units 2}
        mrb    {model pfet_01v8_lvt w 2    l 8   nf 1 units 2}
        mrm    {model nfet_01v8     w 2    l 2   nf 1 units 1}
        mro    {model nfet_01v8     w 2    l 2   nf 1 units 1}
        msp    {model pfet_01v8     w 0.42 l 8   nf 1 units 1}
        msn    {model nfet_01v8     w 2    l 0.5 nf 1 units 1}
        mss    {model nfet_01v8     w 1    l 1   nf 1 units 1}
    }
    capacitors {
        cc     {model cap_mim_m3_1 w 19.5 l 19.5}
        cm     {model cap_mim_m3_1 w 18 l 18}
    }
    resistors {
        rref   {model res_high_po_0p35 l 11 units 1}
    }
}
