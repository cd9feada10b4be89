FIXED_MIM_UM = 8.7  # fixed tank MIM side, recentred after extraction
