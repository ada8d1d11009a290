# lna_bias rows, kept equal to netlist/lna_bias.spice device by device
#
# Rows from the bottom, each opened by a "row" line (passive, n or p) and filled left to right:
#   mos MODEL W L GATE STRIPS...   one diffusion, a finger between each two strips, gates joined
#   dummy MODEL W L NF             shorted fingers on the row's rail
#   res W L UPPER LOWER BODY       a res_high_po unit, heads up and down
#   mim W L TOP BOTTOM             a cap_mim_m3_1, top plate first, over a transistor row
set rows {
    # RB and its trim legs as one array, the wake timer, the level shift and the follower gate
    # bias, and the timer's MIM over the array
    row passive
    res 2.85 48.4 vss vss vss
    res 2.85 48.4 rb leg0a vss
    res 2.85 48.4 leg0b leg0a vss
    res 2.85 48.4 rb vss vss
    res 2.85 48.4 rb leg1a vss
    res 2.85 48.4 rb vss vss
    res 2.85 48.4 rb leg2 vss
    res 2.85 48.4 rb vss vss
    res 2.85 48.4 leg1 leg1a vss
    res 2.85 48.4 rb vss vss
    res 2.85 48.4 leg0b leg0c vss
    res 2.85 48.4 leg0 leg0c vss
    res 2.85 48.4 vss vss vss
    res 0.35 48 timer1 timerfeed vss
    res 0.35 48 timer1 timer2 vss
    res 0.35 48 timer3 timer2 vss
    res 0.35 48 timer3 timer4 vss
    res 0.35 48 timer5 timer4 vss
    res 0.35 48 timer5 timer vss
    res 1.41 23 setpoint setdrain vss
    res 1.41 19 follower level vss
    res 1.41 19 vss level vss
    mim 31.6 31.6 timer vss

    # constant-gm pair: R reference units, D degenerated units, common centroid over two rows
    row n
    dummy nfet_01v8 4 1.2 2
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference vss reference vss
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference vss reference vss
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference vss reference vss
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    dummy nfet_01v8 4 1.2 2

    row n
    dummy nfet_01v8 4 1.2 2
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference vss reference vss
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference vss reference vss
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference vss reference vss
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    mos nfet_01v8 4 1.2 reference rb degenerated rb
    dummy nfet_01v8 4 1.2 2

    # setpoint mirror, replica amplifier tail and follower feed, all off sinkgate
    row n
    mos nfet_01v8 8 2 sinkgate vss sinkgate vss setdrain vss setdrain vss sinkgate vss
    mos nfet_01v8 8 2 sinkgate gatetail vss tailboost vss tailboost vss tailboost vss tailboost vss tailboost vss tailboost vss tailboost vss tailboost
    mos nfet_01v8 8 2 sinkgate vss followgate feedboost followgate feedboost followgate feedboost followgate feedboost

    # loop amplifiers
    row n
    mos nfet_01v8_lvt 2 0.15 degenerated tail mirror tail mirror tail mirror
    mos nfet_01v8_lvt 2 0.15 reference tail pgate tail pgate tail pgate
    mos nfet_01v8 2 0.15 reference tail vss atailboost vss atailboost
    mos nfet_01v8 2 0.15 hold tail atailboost
    mos nfet_01v8_lvt 2 0.5 setpoint gatetail gateleft gatetail
    mos nfet_01v8_lvt 2 0.5 replica gatetail gateright gatetail
    mos nfet_01v8_lvt 2 0.5 replica gatetail gateright gatetail
    mos nfet_01v8_lvt 2 0.5 setpoint gatetail gateleft gatetail
    mos nfet_01v8 2 1 gatesink gatesink vss vbcg
    mos nfet_01v8 2 0.15 hold tailboost gatetail tailboost gatetail tailboost
    mos nfet_01v8 2 0.15 hold vss feedboost vss
    mos nfet_01v8 2 0.5 vnsf sinksource vnsf sinksource
    mos nfet_01v8_lvt 2 0.15 vbsf vbsf follower

    # loop amplifiers' loads, start-up pull-up, enable, power-down and hold, between the two rows
    # of n-channel switches and amplifiers that they work with
    row p
    mos pfet_01v8 10 0.25 mirror mirror vdd pgate
    mos pfet_01v8 10 0.25 gateleft gatesink vdd gateleft vdd
    mos pfet_01v8 10 0.25 gateright vbcg vdd gateright vdd
    mos pfet_01v8 5 0.15 holdb vdd diodeboost vdd
    mos pfet_01v8 0.42 5 vss kick pull1 pull2 pull3 pull4
    mos pfet_01v8 0.42 0.15 enb pull4 vdd timerfeed
    mos pfet_01v8 1 0.15 en pgate vdd followgate
    mos pfet_01v8 0.84 0.15 en enb vdd
    mos pfet_01v8 0.84 0.15 hold holdb vdd
    mos pfet_01v8 1 0.5 timer hold vdd

    # replica beside the set chain, trim and start-up switches, power-down
    row n
    dummy nfet_01v8 2 0.15 2
    mos nfet_01v8 2 0.15 replica_gate replica_source replica replica_source replica replica_source replica replica_source replica replica_source replica replica_source replica replica_source replica replica_source replica replica_source replica replica_source replica replica_source replica replica_source
    dummy nfet_01v8 2 0.15 2
    mos nfet_01v8 2 0.15 trim2 vss leg2 vss leg2 vss
    mos nfet_01v8 2 0.15 trim1 vss leg1 vss
    mos nfet_01v8 2 0.15 trim0 leg0 vss
    mos nfet_01v8 2 0.5 reference vss kick vss
    mos nfet_01v8 1 0.15 kick pgate vss
    mos nfet_01v8 0.42 0.15 en enb vss
    mos nfet_01v8 0.42 0.15 hold holdb vss
    mos nfet_01v8 0.5 0.5 timer hold vss
    mos nfet_01v8 0.42 0.15 enb kick vss
    mos nfet_01v8 1 0.15 enb vbcg vss vnsf
    mos nfet_01v8 1 0.15 enb reference vss sinkgate
    mos nfet_01v8 1 0.15 enb degenerated vss timer

    # set chain with the replica's unit in its middle (body on vdd), and the sink reference's
    # degeneration
    row passive
    res 2.85 13.5 vdd vdd vdd
    res 2.85 13.5 vdd setchain1 vdd
    res 2.85 13.5 setchain2 setchain1 vdd
    res 2.85 13.5 setchain2 setchain3 vdd
    res 2.85 13.5 setchain4 setchain3 vdd
    res 2.85 13.5 vdd replica vdd
    res 2.85 13.5 setchain4 setchain5 vdd
    res 2.85 13.5 setchain6 setchain5 vdd
    res 2.85 13.5 setchain6 setchain7 vdd
    res 2.85 13.5 setpoint setchain7 vdd
    res 2.85 13.5 vdd vdd vdd
    res 2.85 4 sinksource sinkdeg1 vss
    res 2.85 4 sinkdeg2 sinkdeg1 vss
    res 2.85 4 sinkdeg2 sinkdeg3 vss
    res 2.85 4 sinkdeg4 sinkdeg3 vss
    res 2.85 4 sinkdeg4 sinkdeg5 vss
    res 2.85 4 sinkdeg6 sinkdeg5 vss
    res 2.85 4 sinkdeg6 sinkdeg7 vss
    res 2.85 4 vss sinkdeg7 vss

    # pmos mirror: reference, degenerated and setpoint drains in common centroid, and the loop's
    # MIMs over it
    row p
    mim 20 20 vdd pgate
    mim 20 20 pmirror degenerated
    dummy pfet_01v8 20 1 2
    mos pfet_01v8 20 1 pmirror vdd reference vdd degenerated vdd sinkgate vdd sinkgate vdd degenerated vdd reference vdd reference vdd degenerated vdd sinkgate vdd sinkgate vdd degenerated vdd reference vdd reference vdd degenerated vdd sinkgate vdd sinkgate vdd degenerated vdd reference vdd reference vdd degenerated vdd sinkgate vdd sinkgate vdd degenerated vdd reference vdd
    dummy pfet_01v8 20 1 2

    # follower mirror, two rows with the sink and follower legs swapped, and its wake diode
    row p
    mim 22 22 vbcg vss
    dummy pfet_01v8 20 2 2
    mos pfet_01v8 20 2 followgate vdd vnsf vdd vbsf vdd vnsf vdd vbsf vdd vnsf vdd followgate vdd vbsf vdd vnsf vdd vbsf vdd vnsf vdd
    dummy pfet_01v8 20 2 2
    mos pfet_01v8 20 1 followgate diodeboost followgate diodeboost followgate diodeboost followgate diodeboost followgate

    row p
    mim 22 22 vnsf vss
    dummy pfet_01v8 20 2 2
    mos pfet_01v8 20 2 followgate vdd vbsf vdd vnsf vdd vbsf vdd vnsf vdd vbsf vdd followgate vdd vnsf vdd vbsf vdd vnsf vdd vbsf vdd
    dummy pfet_01v8 20 2 2
    mos pfet_01v8 20 1 followgate diodeboost followgate diodeboost followgate diodeboost followgate diodeboost followgate
}

# pins, each at the end of its spine that faces the block it feeds
set pins_down {vbcg hold replica_gate replica_source}
set pins_up {trim2 trim1 trim0 en pgate pmirror vbsf vnsf vdd vss}
