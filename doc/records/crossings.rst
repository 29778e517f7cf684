Not run on the current circuit yet. ``make crossings`` writes this table.
