Committed Liberty, one file per corner (nelvet__<corner>.lib), copied from build/lib by `make views`.
