.subckt chip in out vdd vss
xfront in mid vdd vss in front
xodd mid out vdd vss mystery
.ends chip
