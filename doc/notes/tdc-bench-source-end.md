# TDC bench: the last test read all ones

## 1 What was seen

In the first runs of the tdc deck the last test of every run read seven ones whatever its phase error, and the block's supply current came out at hundreds of amperes. Past the last div pulse, div fell to −17 V and the block's inner nodes to −9 V.

## 2 Cause

A B source's pwl() extrapolates its last segment, so the divided clock's source kept falling at the slope of its last edge once its list ended.

## 3 Fix

Both source lists end on a flat point two reference periods past the last edge the deck can hold.
