* noise_amplitude.sp    the divider in V/sqrt(Hz), without sqrnoise
V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 3k
.control
set num_threads=1
noise v(out) v1 dec 2 1 100 1
setplot noise1
set filetype=ascii
write noise_amplitude_raw.txt
.endc
.end
