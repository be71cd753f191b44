* two rigs that share only ground
.param vdd=1.2 guess=0.3
.subckt pair vdd vss inp inn outp outn
R1 outp vdd 10k
R2 outn vdd 10k
.ends pair
Vddh vddh 0 {vdd}
Vddr vddr 0 {vdd}
xamph vddh 0 ah bh outph outnh pair
Eh ch 0 xamph.outp xamph.outn 1
Rh ch 0 1meg
xampr vddr 0 ar br
+ outpr outnr pair
Vth th 0 0
Rth th ar 1k
Er cr 0 xampr.outp xampr.outn 1
Rr cr br 1meg
Vlone lone 0 0
.nodeset v(outph)={guess} v(outpr)={guess}
.nodeset v(xamph.outp)=0.5
.nodeset v(xampr.outp)=0.5 v(lone)=0
.option itl1=500
