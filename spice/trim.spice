* trim: six level shifters and the 64-tap ladder
* Shifters 2, 3 and 4 drive their complement pairs crossed, so the reset code and the unpowered
* shifters are both code 28
.subckt trim vdd vddd vss x tap trim0 trim1 trim2 trim3 trim4 trim5
xshift0 vdd vddd vss trim0 g0 g0b level_shifter
xshift1 vdd vddd vss trim1 g1 g1b level_shifter
xshift2 vdd vddd vss trim2 g2b g2 level_shifter
xshift3 vdd vddd vss trim3 g3b g3 level_shifter
xshift4 vdd vddd vss trim4 g4b g4 level_shifter
xshift5 vdd vddd vss trim5 g5 g5b level_shifter
xladder x tap vss g0 g0b g1 g1b g2 g2b g3 g3b g4 g4b g5 g5b ladder
.ends trim
