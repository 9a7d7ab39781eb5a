namespace eval blest::size {}
