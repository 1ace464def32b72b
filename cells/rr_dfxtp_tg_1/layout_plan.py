from resolve_row.layout.stages import flip_flop

STICK = flip_flop("rr_dfxtp_tg_1")
