* Toggle bench case: a comment and nothing else
