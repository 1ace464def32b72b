from resolve_row.layout.stages import chain

# columns in the kit's layer plan, placed without wires for a width in sites
STICK = chain('rr_dfxtp_tg_1', ['sb'])
