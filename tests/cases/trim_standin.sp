Comparator stand-in whose trip follows the code and trim pins
vstore_src store_src 0 dc 1.8
rstore store_src vstore 10
cstore vstore 0 1n
veh_src eh_src 0 dc 1.8
reh eh_src veh 10
ceh veh 0 1p
vclk clk 0 pulse(0 1.8 100e-9 100p 100p 5e-7 1e-6)
rclk clk 0 1meg
vcode0 code0 0 dc 0
rcode0 code0 0 1meg
vcode1 code1 0 dc 0
rcode1 code1 0 1meg
vcode2 code2 0 dc 0
rcode2 code2 0 1meg
vcode3 code3 0 dc 0
rcode3 code3 0 1meg
vtrim0 trim0 0 dc 0
rtrim0 trim0 0 1meg
vtrim1 trim1 0 dc 0
rtrim1 trim1 0 1meg
vtrim2 trim2 0 dc 0
rtrim2 trim2 0 1meg
vtrim3 trim3 0 dc 0
rtrim3 trim3 0 1meg
vtrim4 trim4 0 dc 0
rtrim4 trim4 0 1meg
vtrim5 trim5 0 dc 0
rtrim5 trim5 0 1meg
* above once the headroom exceeds 20.3 mV + 10 mV a code - 2 mV a trim step from word 32
bcode code 0 v = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / v(vstore)
btrim trim 0 v = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)) / v(vstore)
babove above 0 v = v(vstore) * u(v(vstore) - v(veh) - 0.0203 - 0.010 * v(code) + 0.002 * (v(trim) - 32))
rabove above 0 1meg
.end
