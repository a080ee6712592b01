oxide measure test: a bipolar device that the measure does not know
q1 c b 0 npn
.end
