# pg_start abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_start
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.905 BY 14.65 ;
    PIN pulse 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 1.355 7.065 5.885 7.365 ; 
        END 
    END pulse 
    PIN cal 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 1.355 6.465 5.885 6.765 ; 
        END 
    END cal 
    PIN start 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 6.665 6.465 13.905 6.765 ; 
        END 
    END start 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 13.45 13.12 14.65 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 0 13.12 1.2 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 1.85 5.395 2.11 ; 
            RECT 1.05 2.11 1.31 4.805 ; 
            RECT 1.05 4.805 5.395 5.065 ; 
            RECT 1.585 2.955 1.795 3.335 ; 
            RECT 1.61 2.955 1.77 3.935 ; 
            RECT 1.85 8.375 6.195 8.635 ; 
            RECT 1.85 8.635 2.11 12.33 ; 
            RECT 1.85 12.33 6.195 12.59 ; 
            RECT 1.865 1.95 2.025 2.575 ; 
            RECT 2.095 2.955 2.305 3.335 ; 
            RECT 2.12 2.955 2.28 3.935 ; 
            RECT 2.385 11.105 2.595 11.485 ; 
            RECT 2.41 4.36 4.03 4.57 ; 
            RECT 2.41 9.505 2.57 11.485 ; 
            RECT 2.605 3.575 2.815 3.955 ; 
            RECT 2.63 2.975 2.79 3.955 ; 
            RECT 2.665 11.865 2.825 12.49 ; 
            RECT 2.895 11.105 3.105 11.485 ; 
            RECT 2.92 2.34 3.52 2.55 ; 
            RECT 2.92 9.505 3.08 11.485 ; 
            RECT 3.115 2.955 3.325 3.335 ; 
            RECT 3.14 2.955 3.3 3.935 ; 
            RECT 3.21 8.87 4.83 9.08 ; 
            RECT 3.405 10.295 3.615 10.675 ; 
            RECT 3.43 9.505 3.59 11.465 ; 
            RECT 3.625 3.575 3.835 3.955 ; 
            RECT 3.65 2.975 3.81 3.955 ; 
            RECT 3.72 11.89 4.32 12.1 ; 
            RECT 3.915 9.485 4.125 9.865 ; 
            RECT 3.94 9.485 4.1 11.465 ; 
            RECT 4.135 2.955 4.345 3.335 ; 
            RECT 4.16 2.955 4.32 3.935 ; 
            RECT 4.415 1.95 4.575 2.575 ; 
            RECT 4.425 10.295 4.635 10.675 ; 
            RECT 4.45 9.505 4.61 11.465 ; 
            RECT 4.645 2.955 4.855 3.335 ; 
            RECT 4.67 2.955 4.83 3.935 ; 
            RECT 4.935 11.105 5.145 11.485 ; 
            RECT 4.96 9.505 5.12 11.485 ; 
            RECT 5.135 2.11 5.395 4.805 ; 
            RECT 5.215 11.865 5.375 12.49 ; 
            RECT 5.445 11.105 5.655 11.485 ; 
            RECT 5.47 9.505 5.63 11.485 ; 
            RECT 5.935 8.635 6.195 12.33 ; 
            RECT 7.715 1.85 12.06 2.11 ; 
            RECT 7.715 2.11 7.975 4.805 ; 
            RECT 7.715 4.805 12.06 5.065 ; 
            RECT 8.25 2.955 8.46 3.335 ; 
            RECT 8.275 2.955 8.435 3.935 ; 
            RECT 8.515 8.375 12.86 8.635 ; 
            RECT 8.515 8.635 8.775 12.33 ; 
            RECT 8.515 12.33 12.86 12.59 ; 
            RECT 8.53 1.95 8.69 2.575 ; 
            RECT 8.76 2.955 8.97 3.335 ; 
            RECT 8.785 2.955 8.945 3.935 ; 
            RECT 9.05 11.105 9.26 11.485 ; 
            RECT 9.075 4.36 10.695 4.57 ; 
            RECT 9.075 9.505 9.235 11.485 ; 
            RECT 9.27 3.575 9.48 3.955 ; 
            RECT 9.295 2.975 9.455 3.955 ; 
            RECT 9.33 11.865 9.49 12.49 ; 
            RECT 9.56 11.105 9.77 11.485 ; 
            RECT 9.585 9.505 9.745 11.485 ; 
            RECT 9.78 2.955 9.99 3.335 ; 
            RECT 9.805 2.955 9.965 3.935 ; 
            RECT 9.875 8.87 11.495 9.08 ; 
            RECT 10.07 9.485 10.28 9.865 ; 
            RECT 10.095 9.485 10.255 11.465 ; 
            RECT 10.29 3.575 10.5 3.955 ; 
            RECT 10.315 2.975 10.475 3.955 ; 
            RECT 10.58 11.105 10.79 11.485 ; 
            RECT 10.605 9.505 10.765 11.485 ; 
            RECT 10.8 2.955 11.01 3.335 ; 
            RECT 10.825 2.955 10.985 3.935 ; 
            RECT 11.08 1.95 11.24 2.575 ; 
            RECT 11.09 9.485 11.3 9.865 ; 
            RECT 11.115 9.485 11.275 11.465 ; 
            RECT 11.31 2.955 11.52 3.335 ; 
            RECT 11.335 2.955 11.495 3.935 ; 
            RECT 11.6 11.105 11.81 11.485 ; 
            RECT 11.625 9.505 11.785 11.485 ; 
            RECT 11.8 2.11 12.06 4.805 ; 
            RECT 11.88 11.865 12.04 12.49 ; 
            RECT 12.11 11.105 12.32 11.485 ; 
            RECT 12.135 9.505 12.295 11.485 ; 
            RECT 12.6 8.635 12.86 12.33 ; 
        LAYER Metal2 ;
            RECT 1.035 2.955 4.94 3.335 ; 
            RECT 1.185 1.88 1.915 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 1.5 3.575 4.94 3.955 ; 
            RECT 1.835 11.105 5.74 11.485 ; 
            RECT 1.985 12.36 2.715 12.56 ; 
            RECT 2.2 12.36 2.5 12.56 ; 
            RECT 2.3 9.485 5.74 9.865 ; 
            RECT 2.3 10.295 5.74 10.675 ; 
            RECT 2.55 3.575 2.85 3.955 ; 
            RECT 2.855 2.345 3.585 2.545 ; 
            RECT 2.855 2.345 4.185 2.545 ; 
            RECT 2.855 4.365 3.585 4.565 ; 
            RECT 3.07 4.365 3.37 4.565 ; 
            RECT 3.655 8.875 4.385 9.075 ; 
            RECT 3.655 11.895 4.385 12.095 ; 
            RECT 3.655 11.895 4.985 12.095 ; 
            RECT 3.835 2.345 4.135 2.545 ; 
            RECT 3.87 8.875 4.17 9.075 ; 
            RECT 4.635 11.895 4.935 12.095 ; 
            RECT 5.15 9.485 5.45 9.865 ; 
            RECT 7.7 2.955 11.605 3.335 ; 
            RECT 7.85 1.88 8.58 2.08 ; 
            RECT 8.065 1.88 8.365 2.08 ; 
            RECT 8.165 3.575 11.605 3.955 ; 
            RECT 8.5 11.105 12.405 11.485 ; 
            RECT 8.65 12.36 9.38 12.56 ; 
            RECT 8.865 12.36 9.165 12.56 ; 
            RECT 8.965 9.485 12.405 9.865 ; 
            RECT 9.215 3.575 9.515 3.955 ; 
            RECT 9.52 4.365 10.25 4.565 ; 
            RECT 9.735 4.365 10.035 4.565 ; 
            RECT 10.015 9.485 10.315 9.865 ; 
            RECT 10.32 8.875 11.05 9.075 ; 
            RECT 10.535 8.875 10.835 9.075 ; 
        LAYER Metal3 ;
            RECT 1.4 0 1.7 1.2 ; 
            RECT 1.4 0 1.7 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 2.2 12.36 2.5 12.56 ; 
            RECT 2.2 12.36 2.5 14.65 ; 
            RECT 2.2 13.45 2.5 14.65 ; 
            RECT 2.55 3.575 2.85 3.955 ; 
            RECT 2.55 3.575 2.85 6.165 ; 
            RECT 2.55 5.865 2.85 6.165 ; 
            RECT 3.07 4.365 3.37 4.565 ; 
            RECT 3.07 4.365 3.37 7.365 ; 
            RECT 3.07 7.065 3.37 7.365 ; 
            RECT 3.835 2.345 4.135 2.545 ; 
            RECT 3.835 2.345 4.135 6.765 ; 
            RECT 3.835 6.465 4.135 6.765 ; 
            RECT 3.87 7.065 4.17 7.365 ; 
            RECT 3.87 7.065 4.17 9.075 ; 
            RECT 3.87 8.875 4.17 9.075 ; 
            RECT 4.635 6.465 4.935 6.765 ; 
            RECT 4.635 6.465 4.935 12.095 ; 
            RECT 4.635 11.895 4.935 12.095 ; 
            RECT 5.15 5.865 5.45 6.165 ; 
            RECT 5.15 5.865 5.45 9.865 ; 
            RECT 5.15 9.485 5.45 9.865 ; 
            RECT 8.065 0 8.365 1.2 ; 
            RECT 8.065 0 8.365 2.08 ; 
            RECT 8.065 1.88 8.365 2.08 ; 
            RECT 8.865 12.36 9.165 12.56 ; 
            RECT 8.865 12.36 9.165 14.65 ; 
            RECT 8.865 13.45 9.165 14.65 ; 
            RECT 9.215 3.575 9.515 3.955 ; 
            RECT 9.215 3.575 9.515 6.765 ; 
            RECT 9.215 6.465 9.515 6.765 ; 
            RECT 9.735 4.365 10.035 4.565 ; 
            RECT 9.735 4.365 10.035 6.165 ; 
            RECT 9.735 5.865 10.035 6.165 ; 
            RECT 10.015 6.465 10.315 6.765 ; 
            RECT 10.015 6.465 10.315 9.865 ; 
            RECT 10.015 9.485 10.315 9.865 ; 
            RECT 10.535 5.865 10.835 6.165 ; 
            RECT 10.535 5.865 10.835 9.075 ; 
            RECT 10.535 8.875 10.835 9.075 ; 
        LAYER Metal4 ;
            RECT 0 5.865 12.55 6.165 ; 
            RECT 1.4 0 1.7 1.2 ; 
            RECT 2.2 13.45 2.5 14.65 ; 
            RECT 2.55 5.865 2.85 6.165 ; 
            RECT 3.07 7.065 3.37 7.365 ; 
            RECT 3.835 6.465 4.135 6.765 ; 
            RECT 3.87 7.065 4.17 7.365 ; 
            RECT 4.635 6.465 4.935 6.765 ; 
            RECT 5.15 5.865 5.45 6.165 ; 
            RECT 8.065 0 8.365 1.2 ; 
            RECT 8.865 13.45 9.165 14.65 ; 
            RECT 9.215 6.465 9.515 6.765 ; 
            RECT 9.735 5.865 10.035 6.165 ; 
            RECT 10.015 6.465 10.315 6.765 ; 
            RECT 10.535 5.865 10.835 6.165 ; 
    END 
END pg_start 
END LIBRARY 

