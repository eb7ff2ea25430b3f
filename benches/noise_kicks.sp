* inserted into the oscillator deck: charge kicks on one tank node, and the rest of the feedback divider
ikick 0 outp pwl({kicks})
xdiv16 divided fb supply_aux 0 div16_tspc $ the rest of the feedback divider, for its edges
xcntdiv fb supply_aux cnt_clk supply_aux 0 div2_tspc $ the counting divider on fb
xcw_fb fb 0 cparasitic c=10f $ wire to the phase detector
