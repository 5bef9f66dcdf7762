V_EH source of the decision-rate probes through the pin RC
veh_src eh_src 0 pwl(0 1.7 1 1.7)
reh eh_src veh 10k
ceh veh 0 1n
.end
