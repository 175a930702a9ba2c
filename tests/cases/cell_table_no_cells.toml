# a table with no [[cell]] entries
title = "nelvet"
