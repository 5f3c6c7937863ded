* rs4 with vdd and vss swapped in its port list

.SUBCKT rs4
+ vss vdd iovdd iovss bias 
* No parameters

xq1
+ col vdd n1 vss 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xq2
+ col n1 n2 vss 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xq3
+ col n2 n3 vss 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xq4
+ col n3 vss vss 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xr1
+ vdd s1 vss 
+ rhigh
+ w='0.5u' l='101.47u' m='1' 

xr2
+ s1 s2 vss 
+ rhigh
+ w='0.5u' l='101.47u' m='1' 

xr3
+ s2 s3 vss 
+ rhigh
+ w='0.5u' l='101.47u' m='1' 

xr4
+ s3 col vss 
+ rhigh
+ w='0.5u' l='101.47u' m='1' 

.ENDS

