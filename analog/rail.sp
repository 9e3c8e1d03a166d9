* serializer rail: 8:4 capture on the falling edge of clk312, then the quarter-rate 4:1
.subckt rail d0 d1 d2 d3 d4 d5 d6 d7 c312 c312b p0 p0b p90 p90b p180 p180b p270 p270b q qb vdd vss
xcap d0 d1 d2 d3 d4 d5 d6 d7 c312 c312b h0 h1 h2 h3 vdd vss ser8to4
xmux h0 h1 h2 h3 p0 p0b p90 p90b p180 p180b p270 p270b q qb vdd vss mux4
.ends rail
