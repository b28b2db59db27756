| Row | Where | Limit | Unit | Before | After | Margin before | Margin after | Margin before (% of limit) | Margin after (% of limit) | Mark |
|---|---|---|---|---|---|---|---|---|---|---|
| delay | tt_0v70_25c | at most 30 | ps | 20 | 21 | +10 | +9 | +33.3 % | +30.0 % |  |
| delay | ss_0v665_125c | at most 30 | ps | 28 | 31 | +2 | -1 | +6.7 % | -3.3 % | now unmet, moved over 10 % |
| window | tt_0v70_25c | at least 150 | mV | 170 | 170 | +20 | +20 | +13.3 % | +13.3 % |  |
| window | ss_0v665_125c | at least 150 | mV | 160 | 150 | +10 | +0 | +6.7 % | +0.0 % | moved over 10 % |
| gain | tt_0v70_25c | at least 2.3 | f0/V | 3 | not run | +0.7 | not run | +30.4 % | not run |  |
| gain | ss_0v665_125c | at least 2.3 | f0/V | 2.4 | not run | +0.1 | not run | +4.3 % | not run |  |
| jitter | every corner | at most 5 | ps | not run | not run | not run | not run | not run | not run |  |
| reset | tt_0v70_25c | 40 to 60 | ps | 45 | 45.4 | +5 | +5.4 | +12.5 % | +13.5 % |  |
| reset | ss_0v665_125c | 40 to 60 | ps | 58 | 61 | +2 | -1 | +3.3 % | -1.7 % | now unmet, moved over 10 % |
| bad_cycles | tt_0v70_25c | at most 0 |  | 0 | 0 | +0 | +0 | limit is 0 | limit is 0 |  |
| bad_cycles | ss_0v665_125c | at most 0 |  | 0 | 1 | +0 | -1 | limit is 0 | limit is 0 | now unmet, moved over 10 % |
| area (stretch) | tt_0v70_25c | none | um2 | 120 | 125 | no limit | no limit | no limit | no limit |  |
