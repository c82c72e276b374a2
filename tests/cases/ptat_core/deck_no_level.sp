* Deck that writes a sweep and never prints the level of node a
va a 0 0.6 ac 1
ra a b 1k
cb b 0 1n
.control
set num_threads = 1
ac dec 40 1 10g
let mag = db(1000 * v(b))
let ph = 180 / pi * cph(v(b))
set wr_singlescale
set wr_vecnames
wrdata @datafile@ mag ph
.endc
.end
