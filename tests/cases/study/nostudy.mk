# no study line
STUDIES := x1_op
