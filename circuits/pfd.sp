* Tristate phase-frequency detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* clock the flops
Xref ref vdd up rst vdd vss tspc_dff
Xfb fb vdd dn rst vdd vss tspc_dff

* reset both flops after a delay
* The first delay stage is a NAND with en, so both flops stay reset while the pump is off and start clean when en
* rises. en drives the NAND's lower device, which keeps the stack's inner node at vss. With rstb there, that node
* swung on every reset, and the loop runs stopped with Timestep too small at tt and ff.
Xand vss vdd up dn rstb NAND2xp5_ASAP7_75t_L
Xdelay1 vss vdd en rstb delay1 NAND2xp5_ASAP7_75t_L
Xdelay2 vss vdd delay1 delay2 INVx1_ASAP7_75t_L
Xdelay3 vss vdd delay2 delay3 INVx1_ASAP7_75t_L
Xdelay4 vss vdd delay3 delay4 INVx1_ASAP7_75t_L
Xdelay5 vss vdd delay4 rst INVx1_ASAP7_75t_L

* drive the complements
Xupb vss vdd up upb INVx1_ASAP7_75t_L
Xdnb vss vdd dn dnb INVx1_ASAP7_75t_L
.ends
