ductlight-tia model: output stage response for its fit, on the circuit of the output stage bench
.control
save op on outp outn
ac dec 40 1e7 1e11
let stage = (v(outp) - v(outn))/(v(op) - v(on))
wrdata output_stage.txt stage
.endc
.end
