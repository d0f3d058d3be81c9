seq_cosim check: one frame pattern through the d_cosim bridge

* run from build/seq/cosim (make seq-cosim-check): the .vvp path is relative to it
.param vdd=1.2
.include seq_cosim.spice

vdda vdda 0 {vdd}
vssa vssa 0 0
vclk clk 0 pulse(0 {vdd} 250n 0.1n 0.1n 249.9n 500n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})

* above in clocks 2 to 4 and below in clock 5, so k = 3
vcmp cmp 0 pulse({vdd} 0 2400n 0.1n 0.1n 3000n 64u)

* v high at the falling edge of even clocks, so the cascade gives 56
vv v 0 pulse(0 {vdd} 7750n 0.1n 0.1n 499.9n 1u)

xseq clk rst_n cmp v track half sen up0 up1 up2 up3 up4 up5 up6 up7
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ lvlp0 lvlp1 lvlp2 lvlp3 lvlp4 lvlp5 lvlp6 lvlp7
+ lvln0 lvln1 lvln2 lvln3 lvln4 lvln5 lvln6 lvln7
+ frst smp len vset vdda vssa seq_cosim vvp="../../rtl/seq_cosim.vvp"

.control
save track sen up2 up3 lvlp1 lvln0 frst len vset
* the second code is logged at 132.75 us, at the end of clock 9 of the third frame
tran 10n 133u
meas tran track_fall when v(track)=0.6 fall=1
meas tran track_rise when v(track)=0.6 rise=1 td=1u
meas tran up2_rise when v(up2)=0.6 rise=1
meas tran sen_fall when v(sen)=0.6 fall=1
meas tran lvlp1_rise when v(lvlp1)=0.6 rise=1
meas tran lvln0_fall when v(lvln0)=0.6 fall=1
meas tran frst_fall when v(frst)=0.6 fall=1
meas tran len_rise when v(len)=0.6 rise=1
meas tran up3_max max v(up3)

* edges expected just after the clock edges of clocks 2, 11, 5, 6, 12, 12, 16 and the fall in 16
let expected = vector(8)
let measured = vector(8)
let expected[0] = 750n
let measured[0] = track_fall
let expected[1] = 5250n
let measured[1] = track_rise
let expected[2] = 2250n
let measured[2] = up2_rise
let expected[3] = 2750n
let measured[3] = sen_fall
let expected[4] = 5750n
let measured[4] = lvlp1_rise
let expected[5] = 5750n
let measured[5] = lvln0_fall
let expected[6] = 7750n
let measured[6] = frst_fall
let expected[7] = 8000n
let measured[7] = len_rise
let late = abs(measured - expected) gt 2n
let errors = mean(late) * length(late) + (up3_max gt 0.1)
echo "cosim_errors = $&errors"
rusage time
.endc
.end
