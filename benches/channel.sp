* channel: loss, crosstalk and pulse response of the generated ladders
.include $ROOT/channel/channel.sp

* Coupled lines, one 40 ohm source at each near end
Vnear_a source_a 0 DC 0 AC 0
Vnear_v source_v 0 DC 0 AC 1 PULSE(0 1 20p 12p 12p 38p 10n)
Vnear_b source_b 0 DC 0 AC 0
Rnear_a source_a near_a 40
Rnear_v source_v near_v 40
Rnear_b source_b near_b 40
Xlines near_a near_v near_b far_a far_v far_b channel3
Rfar_a far_a 0 40
Rfar_v far_v 0 40
Rfar_b far_b 0 40

* Clock line
Vclock clock_source 0 DC 0 AC 1 PULSE(0 1 20p 12p 12p 38p 10n)
Rclock clock_source clock_near 40
Xclock clock_near clock_far channel1
Rclock_far clock_far 0 40

.control
set num_threads=1

* Victim driven, then each neighbour; the far-end victim voltage is doubled to give S21
ac lin 1 10g 10g
let loss = -db(2 * v(far_v))
let clock_loss = -db(2 * v(clock_far))
echo "loss_db = $&loss"
echo "clock_loss_db = $&clock_loss"
alter @vnear_v[acmag] = 0
alter @vnear_a[acmag] = 1
ac lin 1 10g 10g
let fext_a = db(2 * v(far_v))
echo "fext_db = $&fext_a"
alter @vnear_a[acmag] = 0
alter @vnear_b[acmag] = 1
ac lin 1 10g 10g
let fext_b = db(2 * v(far_v))
echo "fext_db = $&fext_b"

* Pulse response, compared with the inverse FFT by channel_post.py
tran 0.25p 3n 0 0.25p
set wr_vecnames
wrdata channel_pulse.txt v(far_v) v(clock_far)
.endc
.end
