* dcell: line stage with its tap driver and dummy driver
.include stage.spice

.subckt dcell inp inn outp outn tap vctrl vss
xs inp inn outp outn vctrl vss stage
xt outp tap vctrl vss tapdrv
xd outn tapn vctrl vss tapdrv
.ends
