# Layout checks on built GDS
