* ----------------------------------------------------------------------------
* tcam_channel.sp: one match-line sense channel
* ----------------------------------------------------------------------------
.subckt tcam_channel ml vbp vbc srcon pre t0 t1 t2 t3 vref se clr flag vdd vss
xsrc ml vbp vbc srcon pre t0 t1 t2 t3 vdd vss tcam_src
xsa  ml vref se clr flag vdd vss tcam_sa
.ends tcam_channel
