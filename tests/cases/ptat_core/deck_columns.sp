* Deck that writes a sweep without its phase column
va a 0 0.6 ac 1
ra a b 1k
cb b 0 1n
.control
set num_threads = 1
op
let node_a_v = v(a)
print node_a_v
ac dec 40 1 10g
let mag = db(v(b))
set wr_singlescale
set wr_vecnames
wrdata @datafile@ mag
.endc
.end
