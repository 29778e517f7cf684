Not run on the current circuit yet. ``make record_trim_sweep_ff_hot`` writes this table.
