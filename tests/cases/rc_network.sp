rc network: wrdata output for the waveform reader
v1 a 0 dc 0 ac 1 pulse(0 1 1n 1n 1n 10n 20n)
r1 a b 1k
c1 b 0 1n
.control
set wr_vecnames
set wr_singlescale
ac dec 10 1k 100meg
wrdata ac.txt v(b) i(v1)
tran 0.1n 30n
wrdata tran.txt v(a) v(b)
.endc
.end
