rc raw: ASCII raw files of an AC sweep and a noise sweep of one RC low-pass
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set filetype=ascii
ac lin 3 100k 300k
write rc_ac.raw v(out)
noise v(out) v1 lin 3 100k 300k 1
setplot noise1
write rc_noise.raw
.endc
.end
