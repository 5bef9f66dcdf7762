Pulse source of the settled probes through the pin RC
veh_src eh_src 0 pulse(1.7 1.7 2.2u 100n 100n 1 2)
reh eh_src veh 10k
ceh veh 0 1n
.end
