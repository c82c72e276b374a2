* Deck that prints node a at 0.1 V and writes a sweep
va a 0 0.1 ac 1
ra a b 1k
cb b 0 1n
.control
set num_threads = 1
op
let node_a_v = v(a)
print node_a_v
ac dec 40 1 10g
let mag = db(1000 * v(b))
let ph = 180 / pi * cph(v(b))
set wr_singlescale
set wr_vecnames
wrdata @datafile@ mag ph
.endc
.end
