* Divider state at the input's positive peak, four cycles before a divided edge at N = 16

* first cell, TSPC
.ic v(xdiv.xcell0.fo_x)={vdd} v(xdiv.xcell0.fo_y)={vdd} v(xdiv.xcell0.fo_z)=0 v(xdiv.xcell0.fob)={vdd}
.ic v(xdiv.xcell0.mod_inb)={vdd} v(xdiv.xcell0.mod_x)=0 v(xdiv.xcell0.mod_y)={vdd} v(xdiv.xcell0.mod_z)=0
.ic v(xdiv.xcell0.modb)={vdd}

* second cell
.ic v(xdiv.xcell1.clkb)={vdd} v(xdiv.xcell1.clki)=0 v(xdiv.xcell1.fo_d)={vdd} v(xdiv.xcell1.fo_m1)={vdd}
.ic v(xdiv.xcell1.fo_m2)=0 v(xdiv.xcell1.fo_s1)={vdd} v(xdiv.xcell1.fo_s)=0 v(xdiv.xcell1.mod_d)={vdd}
.ic v(xdiv.xcell1.mod_m1)={vdd} v(xdiv.xcell1.mod_m2)=0 v(xdiv.xcell1.mod_s1)=0 v(xdiv.xcell1.mod_sb)={vdd}
.ic v(xdiv.xcell1.mod_s)=0

* third cell
.ic v(xdiv.xcell2.clkb)={vdd} v(xdiv.xcell2.clki)=0 v(xdiv.xcell2.fo_d)=0 v(xdiv.xcell2.fo_m1)=0
.ic v(xdiv.xcell2.fo_m2)={vdd} v(xdiv.xcell2.fo_s1)=0 v(xdiv.xcell2.fo_s)={vdd} v(xdiv.xcell2.mod_d)=0
.ic v(xdiv.xcell2.mod_m1)=0 v(xdiv.xcell2.mod_m2)={vdd} v(xdiv.xcell2.mod_s1)=0 v(xdiv.xcell2.mod_sb)={vdd}
.ic v(xdiv.xcell2.mod_s)=0

* last cell
.ic v(xdiv.xcell3.clkb)=0 v(xdiv.xcell3.clki)={vdd} v(xdiv.xcell3.fo_d)={vdd} v(xdiv.xcell3.fo_m1)=0
.ic v(xdiv.xcell3.fo_m2)={vdd} v(xdiv.xcell3.fo_s1)={vdd} v(xdiv.xcell3.fo_s)=0 v(xdiv.xcell3.mod_d)={vdd}
.ic v(xdiv.xcell3.mod_m1)=0 v(xdiv.xcell3.mod_m2)={vdd} v(xdiv.xcell3.mod_s1)={vdd} v(xdiv.xcell3.mod_sb)=0
.ic v(xdiv.xcell3.mod_s)={vdd}

* cell outputs and moduli
.ic v(xdiv.fo_0)=0 v(xdiv.fo_1)=0 v(xdiv.fo_2)={vdd} v(xdiv.fo_3)=0
.ic v(xdiv.mod_0)=0 v(xdiv.mod_1)=0 v(xdiv.mod_2)=0 v(xdiv.mod_3)={vdd}

* retiming flop
.ic v(xdiv.xretime.h_x)={vdd} v(xdiv.xretime.h_y)={vdd} v(xdiv.xretime.h_z)={vdd} v(xdiv.xretime.a_x)={vdd}
.ic v(xdiv.xretime.a_y)={vdd} v(xdiv.xretime.a_z)={vdd} v(xdiv.xretime.a)=0 v(xdiv.xretime.divb)={vdd}

* divider output
.ic v(div)=0
