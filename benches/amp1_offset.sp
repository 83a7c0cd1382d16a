amp1_offset bench
*-----------------------------------------------------------------------
* amp1_offset.sp  ota1 input offset in both chopper phases
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/bias.spice
.include ../circuits/quantizer.spice

.include amp1_network.spice

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.control
set num_threads=1

* phase a, straight
op
let offset_a_mv = 1000*(v(vgp) - v(vgn))

* phase b, crossed
alter vchopa dc = 0
alter vchopb dc = $&@vdd1[dc]
op
let offset_b_mv = 1000*(v(vgp) - v(vgn))

let offset_a_mv = op1.offset_a_mv
if abs(offset_a_mv) > 10 or abs(offset_b_mv) > 10
  echo "Error: virtual grounds $&offset_a_mv and $&offset_b_mv mV apart, the operating point is not balanced"
end

* Phase b crosses the input, so the mean of the two signed offsets
* cancels the first stage's own and leaves the second stage's over the
* first stage's gain. The switches carry no DC here, so their charge
* injection, which sets the real residual, does not show.
let input_offset_mv    = offset_a_mv
let input_offset_b_mv  = offset_b_mv
let residual_offset_mv = (offset_a_mv + offset_b_mv)/2
let residual_offset_uv = 1000*residual_offset_mv
echo "input_offset_mv = $&input_offset_mv"
echo "input_offset_b_mv = $&input_offset_b_mv"
echo "residual_offset_uv = $&residual_offset_uv"
.endc

.end
