.subckt npnA c b e bn
Q1 c b e bn npnA_vbic
.model npnA_vbic npn
+ level = 9
+ AVC1 = 2.40
+ AVC2 = 10.81
.ends npnA

.subckt npnB c b e bn
Q1 c b e bn npnB_vbic
.model npnB_vbic npn
+ level = 9
+ is = 1e-17
+ tavc = -0.00188
.ends npnB
