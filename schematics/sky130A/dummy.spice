* dummy: line stage with both drivers and no code output
.include stage.spice

.subckt dummy inp inn outp outn vctrl vss
xs inp inn outp outn vctrl vss stage
xt outp tapp vctrl vss tapdrv
xd outn tapn vctrl vss tapdrv
.ends
