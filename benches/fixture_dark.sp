* ------------------------------------------------------------------------------
* fixture_dark.sp    supply, photodiode, load and idle tester pins
* ------------------------------------------------------------------------------
* The photocurrent source iph is each bench's own, from IN to ground.

.include ../circuits/sustz_channel.sp

* ---- Supply, photodiode and load -----------------------------------------------

vdd    vdd    0      {vdd}
cpd    in     0      1p
cload  out    0      200f

* ---- Tester pins, test mode off ------------------------------------------------
* IREF_TEST keeps its 30 pF of pad and cable with the tester source off.

iref   vdd    iref   0
ciref  iref   0      30p
vten   ten_s  0      0
rten   ten_s  ten    1k
vclk   clk_s  0      0
rclk   clk_s  clk    1k
vrst   rst_s  0      {vdd}
rrst   rst_s  rst_n  1k
cvalid valid  0      50f

xdut   vdd 0 in out iref ten clk rst_n valid sustz_channel
