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
cload {{output}} 0 {{load}}
{{nodesets}}
