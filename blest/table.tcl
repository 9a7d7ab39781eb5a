namespace eval blest::table {}
