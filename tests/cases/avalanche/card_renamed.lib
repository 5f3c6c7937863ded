.model npnA_vbic npn
+ level = 9
+ avc_1 = 2.40
+ avc2 = 10.81
