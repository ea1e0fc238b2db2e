* sense amplifier input offset, one mismatch sample
@HEADER@
.include @CELLS@/senseamp.spice

.param vdiff=0
Vdd vdd 0 {vdd}
Vsae sae 0 pwl(0 0 0.1n 0 0.12n {vdd})
Vbl bl 0 {@VCM@+vdiff/2}
Vblb blb 0 {@VCM@-vdiff/2}
Xsa bl blb sae q vdd 0 senseamp
Cq q 0 5f

* Every step starts from SR high, a defined state. Since the isolation buffers went in, the
* latch's state no longer moves the offset (equal figures from SR high and SR low at tt).
.ic v(xsa.sr)=@VDD@

.control
set num_threads=1
let lo = -0.06
let hi = 0.06
let step = 0
let highs = 0
* bisect on the differential input, Q high means the input is above the offset
while step < @STEPS@
  let mid = (lo + hi) / 2
  alterparam vdiff = $&mid
  reset
  save v(q)
  tran 2p 0.9n
  let qend = v(q)[length(v(q)) - 1]
  if qend > @HALF@
    let hi = mid
    let highs = highs + 1
  else
    let lo = mid
  end
  destroy
  let step = step + 1
end
let offset = (lo + hi) / 2 * 1000
echo "offset_mv = $&offset"
echo "q_high_steps = $&highs"
.endc
.end
