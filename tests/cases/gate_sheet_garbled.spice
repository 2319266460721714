* sw_rp1 in a form the bench does not read
.param sw_rp1 = {48.2*corner_factor}
