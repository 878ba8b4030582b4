* power-down low, driven through 1 kohm
vpd pdsrc 0 0
rpd pdsrc pd 1k
