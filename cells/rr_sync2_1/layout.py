from resolve_row.layout.stages import synchroniser

# two stages of the flip-flop's layer plan on one clock buffer, stage 2 fed from stage1_q through one contact
STICK = synchroniser("rr_sync2_1", ["stage1_q", "sb2"])
