Training stopped on a diagonal ridge at ss
==========================================

Tap training from pre 0, post 0 on the ss blocks data stopped at pre 6, main 39, post 18 with
a model eye of 110.2 mV, 0.934 of the exhaustive best of 118.0 mV at pre 3, post 20 (logic
bench, model). Training from the register defaults reached the best itself, and the other
corners reached 0.986 or more from both starts.

From pre 0, post 0 the first rounds keep pre +1 as often as post +1, because with little post
the eye grows with pre as well. The eye's ridge then runs towards lower pre and higher post:
pre 5, post 18 reads 110.6 mV, which is the same fom step as 110.2 mV, and every other
single-field neighbour is lower. The planned proposals change one field by one code and keep
only a whole fom step of gain, so none of them can follow the ridge.

The training follows the planned rule, so the case stays in as a listed miss. Proposals that
move pre and post together (pre -1 with post +1 and the reverse), or a pass over post alone
before pre, would follow this ridge, and either is a change of the plan.
