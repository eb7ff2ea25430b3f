* small top for the power bench's transformation
.subckt chip in out enable vdd vss
* input stage, its supply in the middle of the port list
xfront in mid vdd vss enable front
xback1 mid out vdd vss back
xback2 out spare vdd
+ vss back $ second copy
xload mid vss load c=2f
rtie enable vdd 10k
.ends chip
