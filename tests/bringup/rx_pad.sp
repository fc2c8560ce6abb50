* rx_pad stand-in
.subckt rx_pad pad core vdd vss
rwire pad core 0.5
cpad core vss 200f
.ends rx_pad
