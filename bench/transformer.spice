* Output transformer and load
* 1:1, k = 0.98, 160 nH a winding, series R for Q = 10 at 200 MHz,
* secondary loaded by 100 ohm in parallel with 300 fF.
.subckt transformer outp outn
lpri outp pri 160n
rpri pri outn 20.1
lsec sec_p sec 160n
rsec sec 0 20.1
kxfmr lpri lsec 0.98
rload sec_p 0 100
cload sec_p 0 300f
.ends transformer
