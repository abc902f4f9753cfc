# rdx12t_tap closes both ends of every row and stands in the rows between
tapcell -tapcell_master $rdx12t_tap_cell -endcap_master $rdx12t_tap_cell -distance $rdx12t_tap_distance
