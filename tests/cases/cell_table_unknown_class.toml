[[cell]]
name = "nelvet__decap_1"
function = ""
inputs = []
outputs = []
drive = 1
class = "decap"
sites = 2
