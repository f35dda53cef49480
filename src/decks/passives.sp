* resistor at the {{corner}} passive corner
{{models}}
.temp {{temp}}

{{resistors}}

.control
op
{{resistances}}

setplot new
{{copies}}
echo kitlock-begin
print {{names}}
echo kitlock-end
.endc
.end
