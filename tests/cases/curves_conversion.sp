* one conversion
Vreset  rstd 0 PWL(0 0 20.1e-06 0 2.0100020000000002e-05 1.2)
Rreset  rstd rst_n 1k
.end
