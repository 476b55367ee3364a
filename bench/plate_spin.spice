* plate_spin.spice
*******************************************************************************
* plate_spin.spice    Hall plate spun through eight states, ideal bias
*******************************************************************************
.param MC_MM_SWITCH=0
.option num_threads=1 seed=7
.include hall_plate.spice

* The deck runs without the kit, so the real plate's n-well ring, which the
* specification's plate leaves a million times too high, gets a plain model.
.model rnwell r rsh=1700

vb bfield 0 0
x1 c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate
rfloat c0 0 1e15

* bias in and out of every contact, set by the loop
ii0 0 c0 0
ii1 0 c1 0
ii2 0 c2 0
ii3 0 c3 0
ii4 0 c4 0
ii5 0 c5 0
ii6 0 c6 0
ii7 0 c7 0
io0 c0 0 0
io1 c1 0 0
io2 c2 0 0
io3 c3 0 0
io4 c4 0 0
io5 c5 0 0
io6 c6 0 0
io7 c7 0 0

.control
set field = 0.04
let hall = vector(8)
let offset = vector(8)
foreach s 0 1 2 3 4 5 6 7
  let out = ($s + 4) % 8
  let p = ($s + 2) % 8
  let n = ($s + 6) % 8
  set out = "$&out"
  set p = "$&p"
  set n = "$&n"
  alter ii$s 100u
  alter io$out 100u
  alter vb 0
  op
  let zero = v(c$p) - v(c$n)
  alter vb $field
  op
  let hall[$s] = 1000 * (v(c$p) - v(c$n) - op1.zero) / $field
  let offset[$s] = 1000 * op1.zero / 14m
  alter ii$s 0
  alter io$out 0
  destroy all
end
let hall_min_mv_per_t = vecmin(hall)
let hall_max_mv_per_t = vecmax(hall)
let offset_state0_mt = offset[0]
let offset_spun_mt = mean(offset)
print hall_min_mv_per_t hall_max_mv_per_t offset_state0_mt offset_spun_mt
.endc
.end
