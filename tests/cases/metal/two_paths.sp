* two paths from Q1.C to vdd of 1 ohm and 3 ohm, and Q2.C 2 ohm beyond Q1.C, written by hand
*@ terminal Q1 C vdd.q1.c
*@ terminal Q2 C vdd.q2.c
R1 vdd.q1.c vdd 1 $ short path
R2 vdd.q1.c vdd.m1 1 $ long path
R3 vdd.m1 vdd 2 $ long path
R4 vdd.q2.c vdd.q1.c 2
