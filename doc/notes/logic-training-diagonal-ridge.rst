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

The fix is two diagonal proposals, pre -1 with post +1 and pre +1 with post -1, after the
four single-field ones. They keep main, so they move along the ridge, and a round is now six
proposals. The plan was changed and reviewed for it (Design review, review of the training and
duty-cycle changes). On the blocks data of the mended ``clk_rx`` the logic bench in the CI run
of commit 99ca315 trains from both starts to the same codes at each corner, with 0.988 (tt),
0.990 (ss, pre 1, post 21, 116.8 mV) and 0.997 (ff) of the exhaustive best (model).
