# Settling run's samdip_top: the oscillator, the quadrature divider, the four
# buffers and the divide-by-16 become one fitted phase integrator.

# instance lines end in their cell name
/^x/ && $NF ~ /^samdip_(vco|divq|c2c|div16)$/ {
    if ($NF == "samdip_vco") {
        print "xvcofb vdd vss vctrl band0 band1 band2 band3 ib_vco pd fbclk samdip_vcofb_fit"
        print "Rclki clk_i vss 1meg"
        print "Rclkq clk_q vss 1meg"
        for (n = split("ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3", spare, " "); n > 0; n--)
            print "R" spare[n] " " spare[n] " vss 30k $ diode stand-in"
    }
    next
}

/^(XMdummy|Cw(outp|outn|ip|in|qp|qn|clkfb|clkdummy|ibdivq|ibc2c))/ { next }

{ print }
