namespace eval blest::sweep {}
