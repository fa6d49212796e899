Deck whose operating point falls back on a transient one
* One iteration and no stepping leave the diodes unsolved, so ngspice
* settles the operating point in a transient of its own.
.option itl1=1 gminsteps=0 srcsteps=0 noopiter
V1 a 0 5
R1 a b 1k
D1 b 0 dmod
D2 b c dmod
R2 c 0 10
.model dmod d is=1e-14
.control
tran 1u 10u
.endc
.end
