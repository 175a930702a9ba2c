# The block is clockless: NCL completion, not a clock, paces it, so there is nothing to
# time here. The flow needs an SDC file all the same.
