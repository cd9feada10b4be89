FIXED_MIM_UM = 5.8  # fixed tank MIM side, recentred for the 125 um followers
