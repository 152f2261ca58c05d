* {{title}}
{{models}}
.include "{{devices}}"
.temp {{temp}}
vsupply supply 0 {{vdd}}
{{instances}}
.control
set num_threads=1
set numdgt=17
op
{{currents}}
echo "aver drive"
print {{names}}
echo "aver done"
.endc
.end
