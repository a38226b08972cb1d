alterparam f=@F@
alterparam p2v=@P2@
alterparam p1v=@P1@
alterparam p0v=@P0@
reset
tran @TSTEP@ @TSTOP@
let vin = v(sp) - v(sn)
wrdata @FILE@ vin v(clk) v(div) i(vconv) i(vdiv) i(vbuf)
let points = length(time)
echo "RESULT points_@TAG@ $&points"
@CHECKS@destroy all
