# The lanes' abstract pins make long nets whose antenna ratio detailed routing
# can still push over the rule, and each repair after it routes the top again.
# A second repair after global route with 20 % of margin takes them first.
repair_antennas -iterations 5 -ratio_margin 20
check_placement -verbose
