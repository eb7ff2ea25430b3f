.lib large
.subckt load p n sub c=1f
.ends load
.endl large
.lib small
.subckt load p n c=0.5f
.ends load
.endl small
