# Buck PMOS n-well: tie and rest

## Design

The n-well of the TG PMOS (MTP), its sense finger MSP and the tie devices is one node, NW. It has two states:

| Phase | NW tied to | Through |
|---|---|---|
| on-time, and until GTP is high again | VINP | MWN (gate GTW) and MWP (gate GTWB) |
| off-time and idle | VSTOR | MWS, a small PMOS in its own VSTOR well (gate GTW) |

GTW is a NAND of GTP1 and GTP in the drivers. It rises one stage after GTP1, together with GTP2 and a stage before GTP starts to fall, and it falls only once GTP has risen again. The NMOS half of the tie does the work below about 1.5 V in, the PMOS half above. The well diode to the substrate (the kit's n-well junction model, 14000 um2 and 480 um) is drawn in the schematic.

`switch_block_well` runs the drivers and the switches with the bench's inductor, diodes and output at 0.5, 0.6, 1.2 and 2.5 V in, five pulses each at a 2 ns step, and prints the worst of max(VINP, LX1) minus NW.

| Corner | 0.5 V | 0.6 V | 1.2 V | 2.5 V |
|---|---|---|---|---|
| tt | 9 mV | 9 mV | 14 mV | 106 mV |
| slow_cold | 8 mV | 9 mV | 28 mV | 148 mV |
| fast_hot | 10 mV | 11 mV | 14 mV | 77 mV |

## What failed on the way

The first tie had its NMOS gate on GTP2 and its PMOS gate on GTP, with the cross-coupled body switches MW1 and MW2 kept. The well still fell 0.42 V to 0.75 V below VINP. At tt GTP fell 1 V in 0.4 ns, and MTP's gate couples to its well through about 18 pF in accumulation, so the tie needed tens of milliamps. We slowed the turn-on edge by cutting the final pull-down MNP3 from 72 um to 12 um. The PMOS turns on at zero current in every pulse, so this costs no switching loss, only about 10 ns of conduction.

With the edge fixed, 0.5 V in showed the well 0.50 V below LX1 in the off-time. After the reset LX1 rings up to about 1.46 V, and MW2, whose gate is VINP, needs LX1 above 1.5 V before it conducts. The drain junction of MTP was then forward biased. The well now rests at VSTOR between on-times, which is above any level LX1 can ring to, and MW1 and MW2 are gone.

Then slow_cold at 2.5 V in showed NW 0.41 V below VINP at the end of the on-time. The tie was released with GTP, and LX1 falling 2.8 V in about 1 ns coupled the well down through the drain junction. The tie now holds until GTP is high (the NAND above), and MWS takes over after that.

## Costs

The well swings between VINP and VSTOR once a pulse. We estimate about 4 pF on NW (the junctions of MTP and the well diode), which makes some 30 pJ a pulse from VSTOR at 0.5 V in and nearly nothing at 2.5 V in. This was not simulated apart from the gate energy. MWS overlaps the tie only for one GTW edge.
