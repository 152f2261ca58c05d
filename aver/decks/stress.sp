* {{title}}
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.option method=trap
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.control
set num_threads=1
set numdgt=9
{{stimulus}}
save {{saved}}
tran {{step}} {{stop}} 0 {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{data}} {{saved}}
echo "aver done"
.endc
.end
