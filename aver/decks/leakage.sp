* {{title}}
{{models}}
.include "{{netlist}}"
.temp {{temp}}
* The default gmin of 1e-12 S across every junction passes more current than the
* devices leak at 1.8 V, so the operating point is taken with 1e-15 S.
.option gmin=1e-15
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{nodesets}}
.control
set num_threads=1
set numdgt=12
{{shift}}
op
let power = {{power}}
let output = v({{output}})
echo "aver leakage"
print power output
echo "aver done"
.endc
.end
