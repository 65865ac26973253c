# keep the rtl's output drivers, which the stock flow would strip with every
# other buffer before placement
set_dont_touch [get_cells {wlen_driver sae_driver lrst_driver csel_driver*}]
