v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p_VIN lab=VIN}
C {devices/iopin.sym} -600 40 0 0 {name=p_GND lab=GND}
C {devices/opin.sym} -600 80 0 0 {name=p_VOUT lab=VOUT}
C {devices/ipin.sym} -600 120 0 0 {name=p_VSENSE lab=VSENSE}
C {devices/ipin.sym} -600 160 0 0 {name=p_VREF lab=VREF}
C {devices/ipin.sym} -600 200 0 0 {name=p_EN lab=EN}
C {devices/ipin.sym} -600 240 0 0 {name=p_SEL lab=SEL}
C {devices/ipin.sym} -600 280 0 0 {name=p_TRIM0 lab=TRIM0}
C {devices/ipin.sym} -600 320 0 0 {name=p_TRIM1 lab=TRIM1}
C {devices/ipin.sym} -600 360 0 0 {name=p_TRIM2 lab=TRIM2}
C {devices/ipin.sym} -600 400 0 0 {name=p_TRIM3 lab=TRIM3}
T {letra_ldo} -600 -920 0 0 0.5 0.5 {}
T {The bias sets the unit current through PB. The error amplifier and the current amplifier
drive the pass gate PG, and the multiplexer picks the feedback tap FB from the ladder.} -600 -850 0 0 0.25 0.25 {}
C {letra_ldo_bias.sym} 0 -650 0 0 {name=xbias}
C {devices/lab_pin.sym} -120 -650 0 0 {name=l_xbias_VIN lab=VIN}
C {devices/lab_pin.sym} -120 -630 0 0 {name=l_xbias_GND lab=GND}
C {devices/lab_pin.sym} -120 -610 0 0 {name=l_xbias_EN lab=EN}
C {devices/lab_pin.sym} -120 -590 0 0 {name=l_xbias_ENB lab=ENB}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l_xbias_PB lab=PB}
C {letra_ldo_enable.sym} 0 -450 0 0 {name=xen}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l_xen_VIN lab=VIN}
C {devices/lab_pin.sym} -120 -430 0 0 {name=l_xen_GND lab=GND}
C {devices/lab_pin.sym} -120 -410 0 0 {name=l_xen_EN lab=EN}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l_xen_ENB lab=ENB}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l_xen_PG lab=PG}
C {letra_ldo_bleeder.sym} 0 -250 0 0 {name=xbleed}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l_xbleed_VIN lab=VIN}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l_xbleed_GND lab=GND}
C {devices/lab_pin.sym} -120 -210 0 0 {name=l_xbleed_PB lab=PB}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l_xbleed_ENB lab=ENB}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l_xbleed_VOUT lab=VOUT}
C {letra_ldo_ea.sym} 600 -650 0 0 {name=xea}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l_xea_VIN lab=VIN}
C {devices/lab_pin.sym} 480 -630 0 0 {name=l_xea_GND lab=GND}
C {devices/lab_pin.sym} 480 -610 0 0 {name=l_xea_PB lab=PB}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l_xea_VREF lab=VREF}
C {devices/lab_pin.sym} 480 -570 0 0 {name=l_xea_FB lab=FB}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l_xea_ENB lab=ENB}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l_xea_PG lab=PG}
C {letra_ldo_ca.sym} 600 -450 0 0 {name=xca}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l_xca_VIN lab=VIN}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l_xca_GND lab=GND}
C {devices/lab_pin.sym} 480 -410 0 0 {name=l_xca_PB lab=PB}
C {devices/lab_pin.sym} 480 -390 0 0 {name=l_xca_ENB lab=ENB}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l_xca_VSENSE lab=VSENSE}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l_xca_PG lab=PG}
C {letra_ldo_pass.sym} 600 -250 0 0 {name=xpass}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l_xpass_VIN lab=VIN}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l_xpass_PG lab=PG}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l_xpass_VOUT lab=VOUT}
C {letra_ldo_ladder.sym} 0 0 0 0 {name=xladder}
C {devices/lab_pin.sym} -120 0 0 0 {name=l_xladder_VSENSE lab=VSENSE}
C {devices/lab_pin.sym} -120 20 0 0 {name=l_xladder_GND lab=GND}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_xladder_T18_0 lab=T18_0}
C {devices/lab_pin.sym} 120 20 0 1 {name=l_xladder_T18_1 lab=T18_1}
C {devices/lab_pin.sym} 120 40 0 1 {name=l_xladder_T18_2 lab=T18_2}
C {devices/lab_pin.sym} 120 60 0 1 {name=l_xladder_T18_3 lab=T18_3}
C {devices/lab_pin.sym} 120 80 0 1 {name=l_xladder_T18_4 lab=T18_4}
C {devices/lab_pin.sym} 120 100 0 1 {name=l_xladder_T18_5 lab=T18_5}
C {devices/lab_pin.sym} 120 120 0 1 {name=l_xladder_T18_6 lab=T18_6}
C {devices/lab_pin.sym} 120 140 0 1 {name=l_xladder_T18_7 lab=T18_7}
C {devices/lab_pin.sym} 120 160 0 1 {name=l_xladder_T18_8 lab=T18_8}
C {devices/lab_pin.sym} 120 180 0 1 {name=l_xladder_T18_9 lab=T18_9}
C {devices/lab_pin.sym} 120 200 0 1 {name=l_xladder_T18_10 lab=T18_10}
C {devices/lab_pin.sym} 120 220 0 1 {name=l_xladder_T18_11 lab=T18_11}
C {devices/lab_pin.sym} 120 240 0 1 {name=l_xladder_T18_12 lab=T18_12}
C {devices/lab_pin.sym} 120 260 0 1 {name=l_xladder_T18_13 lab=T18_13}
C {devices/lab_pin.sym} 120 280 0 1 {name=l_xladder_T18_14 lab=T18_14}
C {devices/lab_pin.sym} 120 300 0 1 {name=l_xladder_T18_15 lab=T18_15}
C {devices/lab_pin.sym} 120 320 0 1 {name=l_xladder_T12_0 lab=T12_0}
C {devices/lab_pin.sym} 120 340 0 1 {name=l_xladder_T12_1 lab=T12_1}
C {devices/lab_pin.sym} 120 360 0 1 {name=l_xladder_T12_2 lab=T12_2}
C {devices/lab_pin.sym} 120 380 0 1 {name=l_xladder_T12_3 lab=T12_3}
C {devices/lab_pin.sym} 120 400 0 1 {name=l_xladder_T12_4 lab=T12_4}
C {devices/lab_pin.sym} 120 420 0 1 {name=l_xladder_T12_5 lab=T12_5}
C {devices/lab_pin.sym} 120 440 0 1 {name=l_xladder_T12_6 lab=T12_6}
C {devices/lab_pin.sym} 120 460 0 1 {name=l_xladder_T12_7 lab=T12_7}
C {devices/lab_pin.sym} 120 480 0 1 {name=l_xladder_T12_8 lab=T12_8}
C {devices/lab_pin.sym} 120 500 0 1 {name=l_xladder_T12_9 lab=T12_9}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_xladder_T12_10 lab=T12_10}
C {devices/lab_pin.sym} 120 540 0 1 {name=l_xladder_T12_11 lab=T12_11}
C {devices/lab_pin.sym} 120 560 0 1 {name=l_xladder_T12_12 lab=T12_12}
C {devices/lab_pin.sym} 120 580 0 1 {name=l_xladder_T12_13 lab=T12_13}
C {devices/lab_pin.sym} 120 600 0 1 {name=l_xladder_T12_14 lab=T12_14}
C {devices/lab_pin.sym} 120 620 0 1 {name=l_xladder_T12_15 lab=T12_15}
C {letra_ldo_mux.sym} 600 0 0 0 {name=xmux}
C {devices/lab_pin.sym} 480 0 0 0 {name=l_xmux_VIN lab=VIN}
C {devices/lab_pin.sym} 480 20 0 0 {name=l_xmux_GND lab=GND}
C {devices/lab_pin.sym} 720 0 0 1 {name=l_xmux_FB lab=FB}
C {devices/lab_pin.sym} 480 40 0 0 {name=l_xmux_SEL lab=SEL}
C {devices/lab_pin.sym} 480 60 0 0 {name=l_xmux_TRIM0 lab=TRIM0}
C {devices/lab_pin.sym} 480 80 0 0 {name=l_xmux_TRIM1 lab=TRIM1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l_xmux_TRIM2 lab=TRIM2}
C {devices/lab_pin.sym} 480 120 0 0 {name=l_xmux_TRIM3 lab=TRIM3}
C {devices/lab_pin.sym} 480 140 0 0 {name=l_xmux_T18_0 lab=T18_0}
C {devices/lab_pin.sym} 480 160 0 0 {name=l_xmux_T18_1 lab=T18_1}
C {devices/lab_pin.sym} 480 180 0 0 {name=l_xmux_T18_2 lab=T18_2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l_xmux_T18_3 lab=T18_3}
C {devices/lab_pin.sym} 480 220 0 0 {name=l_xmux_T18_4 lab=T18_4}
C {devices/lab_pin.sym} 480 240 0 0 {name=l_xmux_T18_5 lab=T18_5}
C {devices/lab_pin.sym} 480 260 0 0 {name=l_xmux_T18_6 lab=T18_6}
C {devices/lab_pin.sym} 480 280 0 0 {name=l_xmux_T18_7 lab=T18_7}
C {devices/lab_pin.sym} 480 300 0 0 {name=l_xmux_T18_8 lab=T18_8}
C {devices/lab_pin.sym} 480 320 0 0 {name=l_xmux_T18_9 lab=T18_9}
C {devices/lab_pin.sym} 480 340 0 0 {name=l_xmux_T18_10 lab=T18_10}
C {devices/lab_pin.sym} 480 360 0 0 {name=l_xmux_T18_11 lab=T18_11}
C {devices/lab_pin.sym} 480 380 0 0 {name=l_xmux_T18_12 lab=T18_12}
C {devices/lab_pin.sym} 480 400 0 0 {name=l_xmux_T18_13 lab=T18_13}
C {devices/lab_pin.sym} 480 420 0 0 {name=l_xmux_T18_14 lab=T18_14}
C {devices/lab_pin.sym} 480 440 0 0 {name=l_xmux_T18_15 lab=T18_15}
C {devices/lab_pin.sym} 480 460 0 0 {name=l_xmux_T12_0 lab=T12_0}
C {devices/lab_pin.sym} 480 480 0 0 {name=l_xmux_T12_1 lab=T12_1}
C {devices/lab_pin.sym} 480 500 0 0 {name=l_xmux_T12_2 lab=T12_2}
C {devices/lab_pin.sym} 480 520 0 0 {name=l_xmux_T12_3 lab=T12_3}
C {devices/lab_pin.sym} 480 540 0 0 {name=l_xmux_T12_4 lab=T12_4}
C {devices/lab_pin.sym} 480 560 0 0 {name=l_xmux_T12_5 lab=T12_5}
C {devices/lab_pin.sym} 480 580 0 0 {name=l_xmux_T12_6 lab=T12_6}
C {devices/lab_pin.sym} 480 600 0 0 {name=l_xmux_T12_7 lab=T12_7}
C {devices/lab_pin.sym} 480 620 0 0 {name=l_xmux_T12_8 lab=T12_8}
C {devices/lab_pin.sym} 480 640 0 0 {name=l_xmux_T12_9 lab=T12_9}
C {devices/lab_pin.sym} 480 660 0 0 {name=l_xmux_T12_10 lab=T12_10}
C {devices/lab_pin.sym} 480 680 0 0 {name=l_xmux_T12_11 lab=T12_11}
C {devices/lab_pin.sym} 480 700 0 0 {name=l_xmux_T12_12 lab=T12_12}
C {devices/lab_pin.sym} 480 720 0 0 {name=l_xmux_T12_13 lab=T12_13}
C {devices/lab_pin.sym} 480 740 0 0 {name=l_xmux_T12_14 lab=T12_14}
C {devices/lab_pin.sym} 480 760 0 0 {name=l_xmux_T12_15 lab=T12_15}
