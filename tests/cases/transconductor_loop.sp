transconductor loop: double injection against an ideal break loaded by a copy of the input
g1 q 0 p 0 1m
ro q 0 100k
co q 0 1p
rz q q2 5k
cz q2 0 0.2p
rin p 0 20k
cin p 0 0.5p
gpar q 0 q2 0 0.05m
vinj p q dc 0 ac 0
iinj 0 q dc 0 ac 0

g2 r 0 s 0 1m
ro2 r 0 100k
co2 r 0 1p
rz2 r r2 5k
cz2 r2 0 0.2p
gpar2 r 0 r2 0 0.05m
rin2 r 0 20k
cin2 r 0 0.5p
vref s 0 dc 0 ac 1
.control
set wr_vecnames
set wr_singlescale
alter vinj ac = 1
ac dec 40 1k 10g
let p = v(p)
let q = v(q)
wrdata loop_v.txt p q
let q = v(r)
wrdata reference.txt q
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 10g
let current = i(vinj)
wrdata loop_i.txt current
.endc
.end
