# pg_start abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_start
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.025 BY 15.25 ;
    PIN pulse 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 1.355 7.065 5.485 7.365 ; 
        END 
    END pulse 
    PIN cal 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 1.355 6.465 5.485 6.765 ; 
        END 
    END cal 
    PIN start 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 4.185 7.665 11.025 7.965 ; 
        END 
    END start 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 14.05 10.24 15.25 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 0 10.24 1.2 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 1.85 9.58 2.11 ; 
            RECT 1.05 2.11 1.31 4.805 ; 
            RECT 1.05 4.805 9.58 5.065 ; 
            RECT 1.45 8.975 9.98 9.235 ; 
            RECT 1.45 9.235 1.71 12.93 ; 
            RECT 1.45 12.93 9.98 13.19 ; 
            RECT 1.585 2.955 1.795 3.335 ; 
            RECT 1.61 2.955 1.77 3.935 ; 
            RECT 1.865 1.95 2.025 2.575 ; 
            RECT 1.985 11.705 2.195 12.085 ; 
            RECT 2.01 10.105 2.17 12.085 ; 
            RECT 2.095 2.955 2.305 3.335 ; 
            RECT 2.12 2.955 2.28 3.935 ; 
            RECT 2.265 12.465 2.425 13.09 ; 
            RECT 2.41 4.36 4.03 4.57 ; 
            RECT 2.495 11.705 2.705 12.085 ; 
            RECT 2.52 10.105 2.68 12.085 ; 
            RECT 2.605 3.575 2.815 3.955 ; 
            RECT 2.63 2.975 2.79 3.955 ; 
            RECT 2.81 9.47 4.43 9.68 ; 
            RECT 2.92 2.34 3.52 2.55 ; 
            RECT 3.005 10.895 3.215 11.275 ; 
            RECT 3.03 10.105 3.19 12.065 ; 
            RECT 3.115 2.955 3.325 3.335 ; 
            RECT 3.14 2.955 3.3 3.935 ; 
            RECT 3.32 12.49 3.92 12.7 ; 
            RECT 3.515 10.085 3.725 10.465 ; 
            RECT 3.54 10.085 3.7 12.065 ; 
            RECT 3.625 3.575 3.835 3.955 ; 
            RECT 3.65 2.975 3.81 3.955 ; 
            RECT 4.025 10.895 4.235 11.275 ; 
            RECT 4.05 10.105 4.21 12.065 ; 
            RECT 4.135 2.955 4.345 3.335 ; 
            RECT 4.16 2.955 4.32 3.935 ; 
            RECT 4.415 1.95 4.575 2.575 ; 
            RECT 4.535 11.705 4.745 12.085 ; 
            RECT 4.56 10.105 4.72 12.085 ; 
            RECT 4.645 2.955 4.855 3.335 ; 
            RECT 4.67 2.955 4.83 3.935 ; 
            RECT 4.815 12.465 4.975 13.09 ; 
            RECT 5.045 11.705 5.255 12.085 ; 
            RECT 5.07 10.105 5.23 12.085 ; 
            RECT 5.77 2.955 5.98 3.335 ; 
            RECT 5.795 2.955 5.955 3.935 ; 
            RECT 6.05 1.95 6.21 2.575 ; 
            RECT 6.17 11.705 6.38 12.085 ; 
            RECT 6.195 10.105 6.355 12.085 ; 
            RECT 6.28 2.955 6.49 3.335 ; 
            RECT 6.305 2.955 6.465 3.935 ; 
            RECT 6.45 12.465 6.61 13.09 ; 
            RECT 6.595 4.36 8.215 4.57 ; 
            RECT 6.68 11.705 6.89 12.085 ; 
            RECT 6.705 10.105 6.865 12.085 ; 
            RECT 6.79 3.575 7 3.955 ; 
            RECT 6.815 2.975 6.975 3.955 ; 
            RECT 6.995 9.47 8.615 9.68 ; 
            RECT 7.19 10.085 7.4 10.465 ; 
            RECT 7.215 10.085 7.375 12.065 ; 
            RECT 7.3 2.955 7.51 3.335 ; 
            RECT 7.325 2.955 7.485 3.935 ; 
            RECT 7.7 11.705 7.91 12.085 ; 
            RECT 7.725 10.105 7.885 12.085 ; 
            RECT 7.81 3.575 8.02 3.955 ; 
            RECT 7.835 2.975 7.995 3.955 ; 
            RECT 8.21 10.085 8.42 10.465 ; 
            RECT 8.235 10.085 8.395 12.065 ; 
            RECT 8.32 2.955 8.53 3.335 ; 
            RECT 8.345 2.955 8.505 3.935 ; 
            RECT 8.6 1.95 8.76 2.575 ; 
            RECT 8.72 11.705 8.93 12.085 ; 
            RECT 8.745 10.105 8.905 12.085 ; 
            RECT 8.83 2.955 9.04 3.335 ; 
            RECT 8.855 2.955 9.015 3.935 ; 
            RECT 9 12.465 9.16 13.09 ; 
            RECT 9.23 11.705 9.44 12.085 ; 
            RECT 9.255 10.105 9.415 12.085 ; 
            RECT 9.32 2.11 9.58 4.805 ; 
            RECT 9.72 9.235 9.98 12.93 ; 
        LAYER Metal2 ;
            RECT 1.185 1.88 1.915 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 1.5 2.955 4.94 3.335 ; 
            RECT 1.5 3.575 4.94 3.955 ; 
            RECT 1.585 12.96 2.315 13.16 ; 
            RECT 1.8 12.96 2.1 13.16 ; 
            RECT 1.9 10.085 5.34 10.465 ; 
            RECT 1.9 10.895 5.34 11.275 ; 
            RECT 1.9 11.705 5.34 12.085 ; 
            RECT 2.55 3.575 2.85 3.955 ; 
            RECT 2.55 10.085 2.85 10.465 ; 
            RECT 2.855 2.345 3.585 2.545 ; 
            RECT 2.855 2.345 4.185 2.545 ; 
            RECT 2.855 4.365 3.585 4.565 ; 
            RECT 3.07 2.955 3.37 3.335 ; 
            RECT 3.07 4.365 3.37 4.565 ; 
            RECT 3.255 9.475 3.985 9.675 ; 
            RECT 3.255 12.495 3.985 12.695 ; 
            RECT 3.255 12.495 4.885 12.695 ; 
            RECT 3.47 11.705 3.77 12.085 ; 
            RECT 3.605 9.475 3.905 9.675 ; 
            RECT 3.835 2.345 4.135 2.545 ; 
            RECT 4.535 12.495 4.835 12.695 ; 
            RECT 5.685 2.955 9.125 3.335 ; 
            RECT 5.685 3.575 9.125 3.955 ; 
            RECT 6.085 10.085 9.525 10.465 ; 
            RECT 6.085 11.705 9.525 12.085 ; 
            RECT 6.735 3.575 7.035 3.955 ; 
            RECT 7.04 4.365 7.77 4.565 ; 
            RECT 7.255 2.955 7.555 3.335 ; 
            RECT 7.255 4.365 7.555 4.565 ; 
            RECT 7.44 9.475 8.17 9.675 ; 
            RECT 7.655 11.705 7.955 12.085 ; 
            RECT 7.79 9.475 8.09 9.675 ; 
            RECT 8.335 10.085 8.635 10.465 ; 
        LAYER Metal3 ;
            RECT 1.4 0 1.7 1.2 ; 
            RECT 1.4 0 1.7 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 1.8 12.96 2.1 13.16 ; 
            RECT 1.8 12.96 2.1 15.25 ; 
            RECT 1.8 14.05 2.1 15.25 ; 
            RECT 2.55 3.575 2.85 3.955 ; 
            RECT 2.55 3.575 2.85 6.165 ; 
            RECT 2.55 5.865 2.85 6.165 ; 
            RECT 2.55 5.865 2.85 10.465 ; 
            RECT 2.55 10.085 2.85 10.465 ; 
            RECT 3.07 0 3.37 1.2 ; 
            RECT 3.07 0 3.37 3.335 ; 
            RECT 3.07 2.955 3.37 3.335 ; 
            RECT 3.07 4.365 3.37 4.565 ; 
            RECT 3.07 4.365 3.37 7.365 ; 
            RECT 3.07 7.065 3.37 7.365 ; 
            RECT 3.47 11.705 3.77 12.085 ; 
            RECT 3.47 11.705 3.77 15.25 ; 
            RECT 3.47 14.05 3.77 15.25 ; 
            RECT 3.605 7.065 3.905 7.365 ; 
            RECT 3.605 7.065 3.905 9.675 ; 
            RECT 3.605 9.475 3.905 9.675 ; 
            RECT 3.835 2.345 4.135 2.545 ; 
            RECT 3.835 2.345 4.135 6.765 ; 
            RECT 3.835 6.465 4.135 6.765 ; 
            RECT 4.535 6.465 4.835 6.765 ; 
            RECT 4.535 6.465 4.835 12.695 ; 
            RECT 4.535 12.495 4.835 12.695 ; 
            RECT 6.735 3.575 7.035 3.955 ; 
            RECT 6.735 3.575 7.035 7.965 ; 
            RECT 6.735 7.665 7.035 7.965 ; 
            RECT 7.255 0 7.555 1.2 ; 
            RECT 7.255 0 7.555 3.335 ; 
            RECT 7.255 2.955 7.555 3.335 ; 
            RECT 7.255 4.365 7.555 4.565 ; 
            RECT 7.255 4.365 7.555 6.165 ; 
            RECT 7.255 5.865 7.555 6.165 ; 
            RECT 7.655 11.705 7.955 12.085 ; 
            RECT 7.655 11.705 7.955 15.25 ; 
            RECT 7.655 14.05 7.955 15.25 ; 
            RECT 7.79 5.865 8.09 6.165 ; 
            RECT 7.79 5.865 8.09 9.675 ; 
            RECT 7.79 9.475 8.09 9.675 ; 
            RECT 8.335 7.665 8.635 7.965 ; 
            RECT 8.335 7.665 8.635 10.465 ; 
            RECT 8.335 10.085 8.635 10.465 ; 
        LAYER Metal4 ;
            RECT 0 5.865 9.67 6.165 ; 
            RECT 1.4 0 1.7 1.2 ; 
            RECT 1.8 14.05 2.1 15.25 ; 
            RECT 2.55 5.865 2.85 6.165 ; 
            RECT 3.07 0 3.37 1.2 ; 
            RECT 3.07 7.065 3.37 7.365 ; 
            RECT 3.47 14.05 3.77 15.25 ; 
            RECT 3.605 7.065 3.905 7.365 ; 
            RECT 3.835 6.465 4.135 6.765 ; 
            RECT 4.535 6.465 4.835 6.765 ; 
            RECT 6.735 7.665 7.035 7.965 ; 
            RECT 7.255 0 7.555 1.2 ; 
            RECT 7.255 5.865 7.555 6.165 ; 
            RECT 7.655 14.05 7.955 15.25 ; 
            RECT 7.79 5.865 8.09 6.165 ; 
            RECT 8.335 7.665 8.635 7.965 ; 
    END 
END pg_start 
END LIBRARY 

