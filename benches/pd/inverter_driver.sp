* stand-in for the retiming flop, a kit inverter with the drive of its output stage
vdiv_src div_src 0 pwl(0 {vdd}
+ {t1+lead+skew1} {vdd} {t1+lead+skew1+50p} 0 {t1+lead+skew1+width1} 0 {t1+lead+skew1+width1+50p} {vdd}
+ {t2+lead+skew2} {vdd} {t2+lead+skew2+50p} 0 {t2+lead+skew2+4n} 0 {t2+lead+skew2+4n+50p} {vdd})
xmdrv_n div_drv div_src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmdrv_p div_drv div_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
