.subckt chip in out vcc vss
xfront in mid vcc vss in front
.ends chip
