* A cut-down cell in the form of the kit's extracted netlist
* Design:	INVx1_CASE
.subckt PM_INVx1_CASE%A vss 5 1
c1 1 vss 0.02f $X=0.072 $Y=0.135
r1 5 1 3.5 $w=1.3e-08 $l=1.5e-08 $layer=M1 $thickness=3.6e-08 $X=0.042
+ $Y=0.1345 $X2=0.0487 $Y2=0.135
.ENDS

.subckt INVx1_CASE VSS VDD
+ A Y
*
M0 Y N_A_1 VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_A_1 VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=2 $X=0.071 $Y=0.162
x_PM_INVx1_CASE%A vss A N_A_1 PM_INVx1_CASE%A
cc_1 Y N_A_1 0.0017f $X=0.108 $Y=0.2025
.ends
*

* Design:	SPAREx1_CASE
.subckt SPAREx1_CASE VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=2.7e-08 nfin=1
.ends
