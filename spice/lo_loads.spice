* receiver LO inputs
cip i_p 0 100f
cin i_n 0 100f
cqp q_p 0 100f
cqn q_n 0 100f
