.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
meas tran edge_a when v(clk)=@LEVEL@ rise=@FIRST_RISE@
meas tran edge_b when v(clk)=@LEVEL@ rise=@LAST_RISE@
let result_f_count = (@LAST_RISE@ - @FIRST_RISE@) / (edge_b - edge_a)
print result_f_count
rusage
.endc
