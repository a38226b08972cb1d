* A made-up resistor file with an xhigh_po card shaped like the kit's
.model rother r tc1 = 1e-3 tnom = 25

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.06}
+ weff = {w-0.06}
+ bp2 = -0.12
+ rhead = {190/(weff+1.4)}
+ rbody0 = {sw_rs*leff/weff}

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}

rbody t1 t2 resbody r = {rbody0*(1-bp2+bp2*sqrt(1+(abs(v(t1,t2))/leff)**2))*
* the substrate term
+ (1.2+0.04*tanh(min(v(sub,r1),24)+40)) / (1.2+0.04*tanh(40)) }

.model resbody r tc1 = {-1.5e-3-5e-7*sw_rs} tc2 = 2.7e-6
+ tnom = 25

.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25

.ends sky130_fd_pr__res_xhigh_po

.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
rbody r0 r1 rother r = 300
.ends sky130_fd_pr__res_high_po
