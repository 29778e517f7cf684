Not run on the current circuit yet. ``make record_offset_ff_hot`` writes this table.
