* resistor and mim capacitor at the {{corner}} passive corner
{{models}}
.temp {{temp}}

{{resistors}}

{{capacitors}}

.control
op
{{resistances}}
ac lin 1 {{frequency}} {{frequency}}
{{capacitances}}

setplot new
{{copies}}
echo kitlock-begin
print {{names}}
echo kitlock-end
.endc
.end
