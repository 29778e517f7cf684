Not run on the current circuit yet. ``make record_offset_tt`` writes this table.
