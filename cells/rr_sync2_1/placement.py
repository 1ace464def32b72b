from resolve_row.layout.stages import chain

# columns in the kit's layer plan, placed without wires for a width in sites
STICK = chain('rr_sync2_1', ['stage1_q', 'sb2'])
