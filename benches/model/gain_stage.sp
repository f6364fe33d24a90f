ductlight-tia model: gain stage response for its fit, on the circuit of the gain stage bench
.control
save col op on
ac dec 40 1e7 1e11
let stage = (v(op) - v(on))/v(col)
wrdata gain_stage.txt stage
.endc
.end
