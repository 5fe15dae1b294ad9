* divider
vtop top 0 dc 0
rupper top middle 3k
rlower middle 0 1k
.end
