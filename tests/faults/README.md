Planted faults: patches that a test applies to a copy of the project, each entered in signoff/nelvet.toml as a [[fault]] with the part it tests. The first ones come with TH23W2_1, STINV_1 and the model tool.
