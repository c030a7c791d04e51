toy preamplifier of resistors with the node and source names of the preamp_noise deck
VDD vdd 0 1.8
VCMP vcmp 0 0.4
VCMN vcmn 0 0.4
VSIGP botp 0 dc 0 ac 0.5
VSIGN botn 0 dc 0 ac 0.5 180
RP vcmp inp 1k
RN vcmn inn 1k
CP inp botp 0.01p
CN inn botn 0.01p

* outputs follow the inputs with no load, so the gain is 1 and the density is that of 8 kohm
ROP inp outp 3k
RON inn outn 3k

* the latch held with Q low, and a copy of one preamplifier load
RQ q 0 1k
RQB vdd qb 1k
RCHECK rcheck 0 221464.2857

.control
op
.endc
.end
