[[cell]]
name = "nelvet__inv_1
function = "!A"
