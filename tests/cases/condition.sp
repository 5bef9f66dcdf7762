Fixture stand-in with the sources that fixture::condition moves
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
* above once the headroom exceeds 50 mV
babove above 0 v = v(vstore) * u(v(vstore) - v(veh) - 0.05)
rabove above 0 1meg
.end
