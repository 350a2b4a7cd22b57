* linear stand-in for xo_core: -500 ohm between the pins behind a dc block, 2 kohm at xo,
* the level shift as 40 kohm and the gate bias as 1 Mohm
.subckt xo_core XI XO ILS VSS
rneg XI mid -500
cblock mid XO 1u
rload XO VSS 2k
rls XO ILS 40k
rbias ILS XI 1meg
.ends xo_core
