* Deck that prints the level of node a and writes no sweep
va a 0 0.6
ra a 0 1k
.control
set num_threads = 1
op
let node_a_v = v(a)
print node_a_v
.endc
.end
