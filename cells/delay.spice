.subckt delay clk tap1 tap2 vddd vss

* first step
xdrive1 a clk vddd vss sg13g2_buf_1
* 60 kohm, 230 squares of rppd
xr1 a ra vss rppd w=0.5u l=115u
* 1 pF mim, 40 ns with the resistor, 30 ns at fast
xc1 ra vss cap_cmim w=25.8u l=25.8u
* square up the slow ramp before the tap
xsharp1 b ra vddd vss sg13g2_inv_1
xout1 tap1 b vddd vss sg13g2_inv_2

* second step, same rc from the first tap
xdrive2 c tap1 vddd vss sg13g2_buf_1
xr2 c rc vss rppd w=0.5u l=115u
xc2 rc vss cap_cmim w=25.8u l=25.8u
xsharp2 d rc vddd vss sg13g2_inv_1
xout2 tap2 d vddd vss sg13g2_inv_2

.ends delay
