Settling at ss_cold without margin
==================================

The first OTA had nine 10/1 input fingers a side and an 18-unit tail. ota_step at
ss_cold gave settle_ns = 237.9 against 240, and ota_ac at ss_cold gave
gm_ms = 0.43, under the 0.45 mS target.

The beta multiplier gives 72 % of its typical current at ss_cold, and the input
pair was in moderate inversion, so gm followed the current. The time constant
from the step (tau_ns = 27.4) was also about 10 % above 1 / (2 pi fu) from the
loop gain, and the step waveform showed the folding node of the rising side cut
off for about 60 ns while that output slewed on its own output source.

The pair now has 18 fingers a side, which puts it in weak inversion with a higher
gm/Id, and the tail has 20 units. ota_ac gives gm_ms = 0.55 and ota_step gives
settle_ns = 192 at ss_cold, with the OTA at 173 uA at tt.
