from resolve_row.layout.stages import flip_flop

# one stage of the kit's layer plan: clocks on met1, node islands on li1, a bent clkp gate in each latch
STICK = flip_flop("rr_dfxtp_tg_1")
