Decoder cosimulation smoke test

.param vdd=1.8

* Clock, reset, ready and one frame (preamble, sync, payload 0xB4)
vclk clk 0 PWL(0 0 15.244u 0 15.274u {vdd} 30.503u {vdd} 30.5176u 0) r=0
vrst rst_n 0 PWL(0 0 100u 0 101u {vdd})
vrdy rdy 0 PWL(0 0 200u 0 201u {vdd})
vdin din 0 PWL(0 0 999.5u 0 1000.5u {vdd} 1124.5u {vdd} 1125.5u 0 1374.5u 0 1375.5u {vdd}
+ 1624.5u {vdd} 1625.5u 0 1874.5u 0 1875.5u {vdd} 1999.5u {vdd} 2000.5u 0 2374.5u 0
+ 2375.5u {vdd} 2749.5u {vdd} 2750.5u 0 2874.5u 0 2875.5u {vdd} 3124.5u {vdd} 3125.5u 0
+ 3374.5u 0 3375.5u {vdd} 3499.5u {vdd} 3500.5u 0 3624.5u 0 3625.5u {vdd} 3874.5u {vdd}
+ 3875.5u 0 4124.5u 0 4125.5u {vdd} 4374.5u {vdd} 4375.5u 0 4499.5u 0 4500.5u {vdd}
+ 4624.5u {vdd} 4625.5u 0)

* Decoder
* d_cosim takes each vector most significant bit first, so the node order is
* in_vec[3:0] = DIN RDY RST_N CLK and out_vec[2:0] = SYNCED BIT_VALID BIT.
ain [din rdy rst_n clk] [din_d rdy_d rst_n_d clk_d] to_logic
adecoder [din_d rdy_d rst_n_d clk_d] [synced_d valid_d bit_d] decoder
aout [synced_d valid_d bit_d] [synced valid bit] from_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10n fall_delay=10n)
.model decoder d_cosim(simulation="build/cosim/hw_logic_cosim.so" delay=10n)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f
+ t_rise=10n t_fall=10n)

.control
set num_threads=1
tran 1u 5.5m 0 1u

* Sample BIT in the middle of every BIT_VALID pulse
* The ninth search is expected to fail and log an error, because a ninth
* pulse would be an extra bit.
compose expected values 1 0 1 1 0 1 0 0
let received = 0
let bits_ok = 0
let value = 0
let k = 1
repeat 9
  let t_valid = -1
  meas tran t_valid when v(valid)=0.9 rise=$&k
  if t_valid gt 0
    let received = received + 1
    let t_sample = t_valid + 15u
    let level = -1
    meas tran level find v(bit) at=$&t_sample
    let bit_value = level gt 0.9
    let value = 2 * value + bit_value
    if k le 8
      if bit_value eq expected[k - 1]
        let bits_ok = bits_ok + 1
      end
    end
  end
  let k = k + 1
end

echo "bits_received = $&received"
echo "recovered_byte = $&value"
echo "bits_ok = $&bits_ok"
if bits_ok ne 8 or received ne 8
  echo "cosim_smoke: FAILED"
  quit 1
end
echo "cosim_smoke: passed"
quit 0
.endc

.end
