* Band array cut down to two cells, for the band channel bench's tests

.subckt band_array outp outn band_1 band_0 vdd vss
xmd0n drv_0 band_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xmd1n drv_1 en_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xcs drv_0 outp drv_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xcl drv_1 outp drv_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nf=1 m=4 mult=4
cw_outp outp vss 12f
.ends band_array
