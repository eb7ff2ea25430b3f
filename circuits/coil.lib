.subckt coil p n scale=1
* two-turn differential coil of about 130 um outer size
* scale multiplies the inductance, and the series resistance follows its square root, which keeps the q at the new frequency
ls p mid {0.55n * scale}
rs mid n {2.252 * sqrt(scale)}
* the substrate returns to node 0 because the model has only its two terminals
cox_p p sub_p 30f
rsub_p sub_p 0 300
cox_n n sub_n 30f
rsub_n sub_n 0 300
.ends
