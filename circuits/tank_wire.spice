.subckt tank_wire tankp tankn vss
xcw_tankp tankp vss cparasitic c=10f $ tank net to the bank, divider, buffer and coil taps, one side
xcw_tankn tankn vss cparasitic c=10f $ the same on the other side
.ends
