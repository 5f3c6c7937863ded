* two npn cards in the kit's manner, one pnp card

.subckt npnA c b e bn
.param Nx=1 dtemp=0
+selft=1
Q1 c b e bn npnA_vbic dtemp=dtemp
.model npnA_vbic npn
+ level = 9
+ rbx = '6.93E+00*(4/Nx)**0.95'
+ AVC1 = 2.40   AVC2='10.81*1.0'
+ tavc = -0.00188
Rsub bn 0 R = '300+100*Nx'
.ends npnA

.subckt npnB c b e bn
Q1 c b e bn npnB_vbic
.MODEL npnB_vbic NPN level=9 avc1=1.5
* a comment inside the card
+ is = 1e-17
+ Avc2 = {12.5}
.ends npnB

.model pnpC_mod pnp
+ level = 1
+ is = 1e-16
