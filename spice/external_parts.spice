* falbuck bench models of the parts outside the macro, used by every bench and by the cycle model

* Source resistance of the harvester or cell
.subckt ext_source SRC VIN
Rsrc SRC VIN 1
.ends ext_source

* 10 uH, 0.3 ohm series (Q of 20 at 100 kHz). Rcore stands for the core loss at the ringing
* frequency of the switch nodes (about 13 MHz, Q near 25 there); without it the tank rang for
* hundreds of microseconds after each burst, which no real part does.
.subckt ext_inductor A B
L1 A M 10u
Rdcr M B 0.3
Rcore A B 20k
.ends ext_inductor

* 10 uF output capacitor with 20 mohm ESR
.subckt ext_cout P N
C1 P M 10u
Resr M N 20m
.ends ext_cout

* Schottky rectifier: 0.30 V at 100 mA and 27 C, barrier 0.55 eV, so the
* reverse leakage (IS, 1.1 uA at 27 C) grows about 19 times by 70 C
.subckt ext_schottky A K
D1 A K ext_schottky_d
.ends ext_schottky
.model ext_schottky_d d(is=1.1u n=1.0 rs=0.05 xti=2 eg=0.55 cjo=20p vj=0.4 m=0.5 bv=20 ibv=100u tnom=27)
