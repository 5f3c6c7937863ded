.model npnA_vbic npn
+ level = 9
+ avc1 =
+ avc2 = 10.81
