test-pin staircase of the whole circuit for the trip-point reader
* one frame per step of D = tp_cur - tp_pre, from -60 to +60 mV; the table goes to staircase.txt
.include $ROOT/cells/top/event_generator.spice
xdut clk rst_n gain0 gain1 test tp_pre tp_cur vth_h vth_l ibias vref iph evt_high evt_low vdda vddd 0 event_generator

* logic supply first, then the analog one
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd})
vddd vddd 0 pwl(0 0 0.2u {vdd_logic})

vclk clk_source 0 pulse(0 {vdd_logic} 1u 2n 2n 998n 2u)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 4.5u 0 4.502u {vdd_logic})
rrst rst_source rst_n 1k
rgain0 0 gain0 1k
rgain1 0 gain1 1k
vtest test_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
rtest test_source test 1k

* tp_cur = tp_pre + D; D moves in the integrate slot before each read
vtp_pre tp_pre_drive 0 pwl(0 0 0.5u 0 2.5u 1.45)
vdifference tp_cur_drive tp_pre_drive pwl(0 -0.0600 11u -0.0600 11.02u -0.0550 19u -0.0550 19.02u 
+ -0.0500 27u -0.0500 27.02u -0.0450 35u -0.0450 35.02u -0.0400 43u -0.0400 43.02u -0.0350 51u 
+ -0.0350 51.02u -0.0300 59u -0.0300 59.02u -0.0250 67u -0.0250 67.02u -0.0200 75u -0.0200 75.02u 
+ -0.0150 83u -0.0150 83.02u -0.0100 91u -0.0100 91.02u -0.0050 99u -0.0050 99.02u 0.0000 107u 
+ 0.0000 107.02u 0.0050 115u 0.0050 115.02u 0.0100 123u 0.0100 123.02u 0.0150 131u 0.0150 131.02u 
+ 0.0200 139u 0.0200 139.02u 0.0250 147u 0.0250 147.02u 0.0300 155u 0.0300 155.02u 0.0350 163u 
+ 0.0350 163.02u 0.0400 171u 0.0400 171.02u 0.0450 179u 0.0450 179.02u 0.0500 187u 0.0500 187.02u 
+ 0.0550 195u 0.0550 195.02u 0.0600)
rtp_cur tp_cur_drive tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_pre_drive tp_pre 10k
ctp_pre tp_pre 0 2p

* thresholds 0.4 V either side of the rest level at typical
vref_source vref_drive 0 pwl(0 0 0.5u 0 2.5u 1.1)
rvref vref_drive vref 1k
vth_h_source vth_h_drive 0 pwl(0 0 0.5u 0 2.5u 2.4639)
rvth_h vth_h_drive vth_h 1k
vth_l_source vth_l_drive 0 pwl(0 0 0.5u 0 2.5u 1.6639)
rvth_l vth_l_drive vth_l 1k
ibias_source vdda ibias 5u
ribias vdda ibias 10meg
iphoto iph 0 0
xload_high evt_high 0 cparasitic c=20f
xload_low evt_low 0 cparasitic c=20f

* the co-simulated sequencer would cut trtol to 1 and triple the time points
* plain trapezoidal steps ring on the switch gates and stop runs, so they are damped a little (xmu)
.option method=trap xmu=0.45 reltol=1e-4 xtrtol=7 gmin=1e-15
.save v(evt_high) v(evt_low) v(vddd)

.control
tran 50n 205.2u
let logic = v(vddd)
let half = logic[length(logic) - 1] / 2
echo "# difference_mv evt_high evt_low" > staircase.txt
meas tran high_0 find v(evt_high) at=9u
meas tran low_0 find v(evt_low) at=9u
let h = high_0 gt half
let l = low_0 gt half
echo "-60 $&h $&l" >> staircase.txt
meas tran high_1 find v(evt_high) at=17u
meas tran low_1 find v(evt_low) at=17u
let h = high_1 gt half
let l = low_1 gt half
echo "-55 $&h $&l" >> staircase.txt
meas tran high_2 find v(evt_high) at=25u
meas tran low_2 find v(evt_low) at=25u
let h = high_2 gt half
let l = low_2 gt half
echo "-50 $&h $&l" >> staircase.txt
meas tran high_3 find v(evt_high) at=33u
meas tran low_3 find v(evt_low) at=33u
let h = high_3 gt half
let l = low_3 gt half
echo "-45 $&h $&l" >> staircase.txt
meas tran high_4 find v(evt_high) at=41u
meas tran low_4 find v(evt_low) at=41u
let h = high_4 gt half
let l = low_4 gt half
echo "-40 $&h $&l" >> staircase.txt
meas tran high_5 find v(evt_high) at=49u
meas tran low_5 find v(evt_low) at=49u
let h = high_5 gt half
let l = low_5 gt half
echo "-35 $&h $&l" >> staircase.txt
meas tran high_6 find v(evt_high) at=57u
meas tran low_6 find v(evt_low) at=57u
let h = high_6 gt half
let l = low_6 gt half
echo "-30 $&h $&l" >> staircase.txt
meas tran high_7 find v(evt_high) at=65u
meas tran low_7 find v(evt_low) at=65u
let h = high_7 gt half
let l = low_7 gt half
echo "-25 $&h $&l" >> staircase.txt
meas tran high_8 find v(evt_high) at=73u
meas tran low_8 find v(evt_low) at=73u
let h = high_8 gt half
let l = low_8 gt half
echo "-20 $&h $&l" >> staircase.txt
meas tran high_9 find v(evt_high) at=81u
meas tran low_9 find v(evt_low) at=81u
let h = high_9 gt half
let l = low_9 gt half
echo "-15 $&h $&l" >> staircase.txt
meas tran high_10 find v(evt_high) at=89u
meas tran low_10 find v(evt_low) at=89u
let h = high_10 gt half
let l = low_10 gt half
echo "-10 $&h $&l" >> staircase.txt
meas tran high_11 find v(evt_high) at=97u
meas tran low_11 find v(evt_low) at=97u
let h = high_11 gt half
let l = low_11 gt half
echo "-5 $&h $&l" >> staircase.txt
meas tran high_12 find v(evt_high) at=105u
meas tran low_12 find v(evt_low) at=105u
let h = high_12 gt half
let l = low_12 gt half
echo "0 $&h $&l" >> staircase.txt
meas tran high_13 find v(evt_high) at=113u
meas tran low_13 find v(evt_low) at=113u
let h = high_13 gt half
let l = low_13 gt half
echo "5 $&h $&l" >> staircase.txt
meas tran high_14 find v(evt_high) at=121u
meas tran low_14 find v(evt_low) at=121u
let h = high_14 gt half
let l = low_14 gt half
echo "10 $&h $&l" >> staircase.txt
meas tran high_15 find v(evt_high) at=129u
meas tran low_15 find v(evt_low) at=129u
let h = high_15 gt half
let l = low_15 gt half
echo "15 $&h $&l" >> staircase.txt
meas tran high_16 find v(evt_high) at=137u
meas tran low_16 find v(evt_low) at=137u
let h = high_16 gt half
let l = low_16 gt half
echo "20 $&h $&l" >> staircase.txt
meas tran high_17 find v(evt_high) at=145u
meas tran low_17 find v(evt_low) at=145u
let h = high_17 gt half
let l = low_17 gt half
echo "25 $&h $&l" >> staircase.txt
meas tran high_18 find v(evt_high) at=153u
meas tran low_18 find v(evt_low) at=153u
let h = high_18 gt half
let l = low_18 gt half
echo "30 $&h $&l" >> staircase.txt
meas tran high_19 find v(evt_high) at=161u
meas tran low_19 find v(evt_low) at=161u
let h = high_19 gt half
let l = low_19 gt half
echo "35 $&h $&l" >> staircase.txt
meas tran high_20 find v(evt_high) at=169u
meas tran low_20 find v(evt_low) at=169u
let h = high_20 gt half
let l = low_20 gt half
echo "40 $&h $&l" >> staircase.txt
meas tran high_21 find v(evt_high) at=177u
meas tran low_21 find v(evt_low) at=177u
let h = high_21 gt half
let l = low_21 gt half
echo "45 $&h $&l" >> staircase.txt
meas tran high_22 find v(evt_high) at=185u
meas tran low_22 find v(evt_low) at=185u
let h = high_22 gt half
let l = low_22 gt half
echo "50 $&h $&l" >> staircase.txt
meas tran high_23 find v(evt_high) at=193u
meas tran low_23 find v(evt_low) at=193u
let h = high_23 gt half
let l = low_23 gt half
echo "55 $&h $&l" >> staircase.txt
meas tran high_24 find v(evt_high) at=201u
meas tran low_24 find v(evt_low) at=201u
let h = high_24 gt half
let l = low_24 gt half
echo "60 $&h $&l" >> staircase.txt
echo "steps = 25"
.endc
.end
