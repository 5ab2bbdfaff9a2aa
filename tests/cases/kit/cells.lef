# Made-up macros for the kit reader tests
VERSION 5.7 ;

PROPERTYDEFINITIONS
  MACRO TestProperty STRING ;
END PROPERTYDEFINITIONS

SITE  TestSite
    CLASS       CORE ;
    SIZE        0.5 BY 4 ;
END  TestSite

MACRO t_wide
  CLASS CORE ;
  SIZE 3.5 BY 2.5 ;
  SITE TestSite ;
  PIN A
    DIRECTION INPUT ;
  END A
END t_wide

MACRO t_narrow
  CLASS CORE ;
  SIZE 1.25 BY 2.5 ;   # trailing comment
END t_narrow

MACRO t_no_size
  CLASS CORE ;
END t_no_size

MACRO t_garbled_size
  CLASS CORE ;
  SIZE 1.25 BY ;
END t_garbled_size

MACRO t_bad_number
  CLASS CORE ;
  SIZE 1.2x BY 2.5 ;
END t_bad_number

MACRO t_zero_width
  SIZE 0 BY 2.5 ;
END t_zero_width

MACRO t_two_sizes
  SIZE 1 BY 2 ;
  SIZE 1 BY 3 ;
END t_two_sizes

END LIBRARY
