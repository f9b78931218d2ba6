* RC low-pass, R = 1 kOhm, C = 1 nF, tau = 1 us, corner 159.155 kHz
V1 in 0 PULSE(0 1 1u 1n 1n 100u 200u) AC 1
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
tran 10n 8u
write rc_tran.raw v(out) v(in)
set filetype=ascii
write rc_tran_ascii.raw v(out) v(in)
set filetype=binary
ac dec 20 1k 100meg
write rc_ac.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
