* Haztrip top
.subckt haztrip vstore veh vss clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 ls_en above eh_ok
xcomparator vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn haztrip_comparator
xlatch vstore vss outp outn above haztrip_latch
xschmitt veh vss flag flag_b haztrip_schmitt
xshifter vstore vss flag flag_b ls_en eh_ok haztrip_level_shifter
.ends haztrip
