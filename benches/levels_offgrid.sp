* Jacaranda-Hold levels off the grid: four levels between the nine, in alternating order
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* Line 0 primes the held level at 4.25 V; lines 1 to 4 are measured.
.param tl=6u te=1.49u tr=2n
.param e0={te+0*tl} e1={te+1*tl} e2={te+2*tl} e3={te+3*tl} e4={te+4*tl}
.csparam e1={e1} e2={e2} e3={e3} e4={e4}

.include line_drive.sp

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
* As in the levels deck: each pixel's neighbours sit at the far end of the range from it, and a
* seeded pixel stream carries the video from the first clock edge after blank to the reading.
vvid vid_src 0 pwl(0 0.5
+ {e0} 0.5 {e0+tr} 4.25 {e0+40n} 4.25 {e0+40n+tr} 0.5 {e0+1u} 0.5 {e0+1u+tr} 4.25
+ {e0+4080n} 4.25 {e0+4082n} 0 {e0+5900n} 0 {e0+5902n} 4.25
+ {e1} 4.25 {e1+tr} 0.734 {e1+40n} 0.734 {e1+40n+tr} 4.25 {e1+1u} 4.25 {e1+1u+tr} 0.5
+ {e1+4080n} 0.5 {e1+4082n} 0 {e1+5900n} 0 {e1+5902n} 0.5
+ {e2} 0.5 {e2+tr} 4.016 {e2+40n} 4.016 {e2+40n+tr} 0.5 {e2+1u} 0.5 {e2+1u+tr} 4.25
+ {e2+4080n} 4.25 {e2+4082n} 0 {e2+5900n} 0 {e2+5902n} 4.25
+ {e3} 4.25 {e3+tr} 1.672 {e3+40n} 1.672 {e3+40n+tr} 4.25 {e3+1u} 4.25 {e3+1u+tr} 0.5
+ {e3+4080n} 0.5 {e3+4082n} 0 {e3+5900n} 0 {e3+5902n} 0.5
+ {e4} 0.5 {e4+tr} 3.078 {e4+40n} 3.078 {e4+40n+tr} 0.5 {e4+1u} 0.5 {e4+1u+tr} 4.25
+ {e4+4080n} 4.25 {e4+4082n} 0 {e4+5900n} 0 {e4+5902n} 4.25)
.include streams/levels_offgrid.sp
rvid vid_stream vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.tran 1n {e4+5.9u} 0 5n
.control
set num_threads=1
save v(far)
run
meas tran held1 avg v(far) from={e1+5.6u} to={e1+5.9u}
echo "0.734 $&held1" >> levels_offgrid.dat
meas tran held2 avg v(far) from={e2+5.6u} to={e2+5.9u}
echo "4.016 $&held2" >> levels_offgrid.dat
meas tran held3 avg v(far) from={e3+5.6u} to={e3+5.9u}
echo "1.672 $&held3" >> levels_offgrid.dat
meas tran held4 avg v(far) from={e4+5.6u} to={e4+5.9u}
echo "3.078 $&held4" >> levels_offgrid.dat
.endc
.end
