* LOS FILTER IN THE CHAIN
* los_filter runs in Icarus through d_cosim. The lane's en is the logic's en, and the fixture
* ties it to vdd.

* die clock, 50 MHz with 200 ps edges through its driver
Vclk clk_drive 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
Rclk clk_drive clk 200
Cclk clk 0 5f

* power-on reset, a pulse so that the flip-flops see its falling edge
Vrst rst_drive 0 PWL(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd})
Rrst rst_drive rst_n 1k
Crst rst_n 0 5f

* One threshold for each bridge: an input between in_low and in_high reads as unknown,
* and an unknown clock edge counts as an edge in Verilog.
aadc [clk rst_n en los_raw] [clk_d rst_d en_d raw_d] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
alos [clk_d rst_d en_d raw_d] [los_d] los_filter
.model los_filter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/los_filter.vvp"] delay=100p
adac [los_d] [los] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
Cload_los los 0 10f
