* fine control held at mid-range (256), 1.8 V levels through 1k
vfine_mid fine_hi 0 {vdd}
rfine0 vss fine_in0 1k
rfine1 vss fine_in1 1k
rfine2 vss fine_in2 1k
rfine3 vss fine_in3 1k
rfine4 vss fine_in4 1k
rfine5 vss fine_in5 1k
rfine6 vss fine_in6 1k
rfine7 vss fine_in7 1k
rfine8 fine_hi fine_in8 1k
