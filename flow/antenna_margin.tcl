# The lanes' abstract pins make long nets whose antenna ratio detailed routing
# can still push over the rule, and a repair after it costs another pass of
# detailed routing. A second repair after global route with 20 % of margin
# takes most of them first.
repair_antennas -iterations 5 -ratio_margin 20
check_placement -verbose
