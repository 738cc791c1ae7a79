rc pulse with a known edge train
* 1 GHz square wave into an RC of 10 ps: edges at 0.25 ns + k ns.
v1 a 0 pulse(0 1.8 0.2n 0.1n 0.1n 0.4n 1n)
r1 a b 1k
c1 b 0 10f
.control
set num_threads=1
tran 2p 10n
write $outfile v(a) v(b) i(v1)
.endc
.end
