# keep the rtl's clock root and output drivers, which the stock flow would strip
# with every other buffer before placement
set_dont_touch [get_cells {clock_root wlen_driver sae_driver lrst_driver wake_driver csel_driver*}]
