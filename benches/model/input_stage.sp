ductlight-tia model: input stage response for its fit, on the circuit of the input stage bench
.control
save col
ac dec 40 1e7 1e11
wrdata input_stage.txt v(col)
.endc
.end
