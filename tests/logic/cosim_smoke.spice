Logic cosimulation smoke test

.param vdd=1.8

* Clock, reset, ready and one frame (preamble, sync, payload 0xB4C6)
vclk clk 0 PWL(0 0 15.244u 0 15.274u {vdd} 30.503u {vdd} 30.5176u 0) r=0
vrst rst_n 0 PWL(0 0 100u 0 101u {vdd})
vrdy rdy 0 PWL(0 0 200u 0 201u {vdd})
* envelope line typed out by benches/frame.py 0xB4C6 --bits 16 --start 1000e-6
vmod mod 0 PWL(0 0 999.5u 0 1000.5u 1 1124.5u 1 1125.5u 0 1374.5u 0 1375.5u 1 1624.5u 1 1625.5u 0
+ 1874.5u 0 1875.5u 1 1999.5u 1 2000.5u 0 2374.5u 0 2375.5u 1 2749.5u 1 2750.5u 0 2874.5u 0
+ 2875.5u 1 3124.5u 1 3125.5u 0 3374.5u 0 3375.5u 1 3499.5u 1 3500.5u 0 3624.5u 0 3625.5u 1
+ 3874.5u 1 3875.5u 0 4124.5u 0 4125.5u 1 4374.5u 1 4375.5u 0 4499.5u 0 4500.5u 1 4624.5u 1
+ 4625.5u 0 4874.5u 0 4875.5u 1 4999.5u 1 5000.5u 0 5124.5u 0 5125.5u 1 5374.5u 1 5375.5u 0
+ 5499.5u 0 5500.5u 1 5624.5u 1 5625.5u 0 5749.5u 0 5750.5u 1 5874.5u 1 5875.5u 0 6124.5u 0
+ 6125.5u 1 6249.5u 1 6250.5u 0 6374.5u 0 6375.5u 1 6624.5u 1 6625.5u 0)
edin din 0 mod 0 {vdd}
vhigh high 0 {vdd}

* Logic with the identifier 0xB4C6 on its pins
* d_cosim takes each vector most significant bit first, so the node order is
* in_vec[19:0] = ID[15:0] DIN RDY RST_N CLK and out_vec[2:0] = WAKE BIT_VALID BIT.
aid [high 0 high high 0 high 0 0 high high 0 0 0 high high 0]
+ [id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0] to_logic
ain [din rdy rst_n clk] [din_d rdy_d rst_n_d clk_d] to_logic
alogic [id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0 din_d rdy_d rst_n_d clk_d]
+ [wake_d valid_d bit_d] logic
aout [wake_d valid_d bit_d] [wake valid bit] from_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10n fall_delay=10n)
.model logic d_cosim(simulation="build/cosim/hw_logic_cosim.so" delay=10n)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f
+ t_rise=10n t_fall=10n)

.control
set num_threads=1
tran 1u 7.6m 0 1u

* Sample BIT in the middle of every BIT_VALID pulse
* The seventeenth search is expected to fail and log an error, because a
* seventeenth pulse would be an extra bit.
compose expected values 1 0 1 1 0 1 0 0 1 1 0 0 0 1 1 0
let received = 0
let bits_ok = 0
let value = 0
let k = 1
repeat 17
  let t_valid = -1
  meas tran t_valid when v(valid)=0.9 rise=$&k
  if t_valid gt 0
    let received = received + 1
    let t_sample = t_valid + 15u
    let level = -1
    meas tran level find v(bit) at=$&t_sample
    let bit_value = level gt 0.9
    let value = 2 * value + bit_value
    if k le 16
      if bit_value eq expected[k - 1]
        let bits_ok = bits_ok + 1
      end
    end
  end
  let k = k + 1
end

* Check that WAKE rises once, after the end of the frame at 6.75 ms
let t_wake = -1
meas tran t_wake when v(wake)=0.9 rise=1
let wake_ok = t_wake gt 6.75m
let wake_end = -1
meas tran wake_end find v(wake) at=7.6m
let wake_ok = wake_ok and (wake_end gt 0.9)

echo "bits_received = $&received"
echo "recovered_word = $&value"
echo "bits_ok = $&bits_ok"
let t_wake_us = t_wake * 1e6
echo "t_wake_us = $&t_wake_us"
echo "wake_ok = $&wake_ok"
if bits_ok ne 16 or received ne 16 or wake_ok ne 1
  echo "cosim_smoke: FAILED"
  quit 1
end
echo "cosim_smoke: passed"
quit 0
.endc

.end
