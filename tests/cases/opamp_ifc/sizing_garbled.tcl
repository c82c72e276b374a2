# Garbled sizing, a brace is missing
set sizing {
    devices {
        m1 {model pfet_01v8_lvt w 4 l 6 nf 1 units 4
    }
