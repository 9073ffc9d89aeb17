# pg_buffer abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_buffer
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 41.105 BY 37.2 ;
    PIN monb 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 2.65 1 2.95 ; 
        END 
    END monb 
    PIN start 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 40.105 3.35 41.105 3.65 ; 
        END 
    END start 
    PIN cal 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 40.105 4.05 41.105 4.35 ; 
        END 
    END cal 
    PIN bo 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 40.105 8.665 41.105 8.965 ; 
        END 
    END bo 
    PIN mid 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 15.54 17.1 40.625 17.4 ; 
        END 
    END mid 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 18.25 1 19.45 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0.6 1 1.8 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 2.45 28.36 2.71 ; 
            RECT 1.05 2.71 1.31 6.405 ; 
            RECT 1.05 6.405 28.36 6.665 ; 
            RECT 1.45 11.175 29.27 11.435 ; 
            RECT 1.45 11.435 1.71 17.13 ; 
            RECT 1.45 17.13 29.27 17.39 ; 
            RECT 1.585 3.555 1.795 3.935 ; 
            RECT 1.61 3.555 1.77 4.535 ; 
            RECT 1.61 20.1 1.87 24.05 ; 
            RECT 1.61 24.75 1.87 28.7 ; 
            RECT 1.865 2.55 2.025 3.175 ; 
            RECT 1.87 20.1 26.82 20.36 ; 
            RECT 1.87 23.79 26.82 24.05 ; 
            RECT 1.87 24.75 26.82 25.01 ; 
            RECT 1.87 28.44 26.82 28.7 ; 
            RECT 1.985 15.905 2.195 16.285 ; 
            RECT 2.01 14.305 2.17 16.285 ; 
            RECT 2.095 3.555 2.305 3.935 ; 
            RECT 2.12 3.555 2.28 4.535 ; 
            RECT 2.265 16.665 2.425 17.29 ; 
            RECT 2.41 4.96 3.01 5.17 ; 
            RECT 2.415 21.025 2.715 21.325 ; 
            RECT 2.415 21.025 26.275 21.325 ; 
            RECT 2.415 21.925 2.715 22.225 ; 
            RECT 2.415 22.825 2.715 23.125 ; 
            RECT 2.415 22.825 26.275 23.125 ; 
            RECT 2.415 25.675 2.715 25.975 ; 
            RECT 2.415 25.675 26.275 25.975 ; 
            RECT 2.415 26.575 2.715 26.875 ; 
            RECT 2.415 27.475 2.715 27.775 ; 
            RECT 2.415 27.475 26.275 27.775 ; 
            RECT 2.495 15.905 2.705 16.285 ; 
            RECT 2.52 14.305 2.68 16.285 ; 
            RECT 2.605 4.175 2.815 4.555 ; 
            RECT 2.63 3.575 2.79 4.555 ; 
            RECT 2.81 13.67 3.41 13.88 ; 
            RECT 3.005 14.285 3.215 14.665 ; 
            RECT 3.03 14.285 3.19 16.265 ; 
            RECT 3.115 3.555 3.325 3.935 ; 
            RECT 3.14 3.555 3.3 4.535 ; 
            RECT 3.395 2.55 3.555 3.175 ; 
            RECT 3.515 15.905 3.725 16.285 ; 
            RECT 3.54 14.305 3.7 16.285 ; 
            RECT 3.625 3.555 3.835 3.935 ; 
            RECT 3.65 3.555 3.81 4.535 ; 
            RECT 3.795 16.665 3.955 17.29 ; 
            RECT 4.025 15.905 4.235 16.285 ; 
            RECT 4.05 14.305 4.21 16.285 ; 
            RECT 4.75 3.555 4.96 3.935 ; 
            RECT 4.775 3.555 4.935 5.535 ; 
            RECT 5.03 2.55 5.19 3.175 ; 
            RECT 5.15 15.905 5.36 16.285 ; 
            RECT 5.175 12.305 5.335 16.285 ; 
            RECT 5.26 3.555 5.47 3.935 ; 
            RECT 5.285 3.555 5.445 5.535 ; 
            RECT 5.43 16.665 5.59 17.29 ; 
            RECT 5.575 2.94 9.235 3.15 ; 
            RECT 5.66 15.905 5.87 16.285 ; 
            RECT 5.685 12.305 5.845 16.285 ; 
            RECT 5.77 4.365 5.98 4.745 ; 
            RECT 5.795 3.575 5.955 5.535 ; 
            RECT 5.975 16.69 9.635 16.9 ; 
            RECT 6.085 5.96 8.725 6.17 ; 
            RECT 6.17 14.095 6.38 14.475 ; 
            RECT 6.195 12.305 6.355 16.265 ; 
            RECT 6.28 5.175 6.49 5.555 ; 
            RECT 6.305 3.575 6.465 5.555 ; 
            RECT 6.485 11.67 9.125 11.88 ; 
            RECT 6.68 12.285 6.89 12.665 ; 
            RECT 6.705 12.285 6.865 16.265 ; 
            RECT 6.79 4.365 7 4.745 ; 
            RECT 6.815 3.575 6.975 5.535 ; 
            RECT 7.19 14.095 7.4 14.475 ; 
            RECT 7.215 12.305 7.375 16.265 ; 
            RECT 7.3 3.555 7.51 3.935 ; 
            RECT 7.325 3.555 7.485 5.535 ; 
            RECT 7.7 15.905 7.91 16.285 ; 
            RECT 7.725 12.305 7.885 16.285 ; 
            RECT 7.81 4.365 8.02 4.745 ; 
            RECT 7.835 3.575 7.995 5.535 ; 
            RECT 8.21 14.095 8.42 14.475 ; 
            RECT 8.235 12.305 8.395 16.265 ; 
            RECT 8.32 5.175 8.53 5.555 ; 
            RECT 8.345 3.575 8.505 5.555 ; 
            RECT 8.72 12.285 8.93 12.665 ; 
            RECT 8.745 12.285 8.905 16.265 ; 
            RECT 8.83 4.365 9.04 4.745 ; 
            RECT 8.855 3.575 9.015 5.535 ; 
            RECT 9.23 14.095 9.44 14.475 ; 
            RECT 9.255 12.305 9.415 16.265 ; 
            RECT 9.34 3.555 9.55 3.935 ; 
            RECT 9.365 3.555 9.525 5.535 ; 
            RECT 9.62 2.55 9.78 3.175 ; 
            RECT 9.74 15.905 9.95 16.285 ; 
            RECT 9.765 12.305 9.925 16.285 ; 
            RECT 9.85 3.555 10.06 3.935 ; 
            RECT 9.875 3.555 10.035 5.535 ; 
            RECT 10.02 16.665 10.18 17.29 ; 
            RECT 10.25 15.905 10.46 16.285 ; 
            RECT 10.275 12.305 10.435 16.285 ; 
            RECT 10.975 3.555 11.185 3.935 ; 
            RECT 11 3.555 11.16 5.535 ; 
            RECT 11.255 2.55 11.415 3.175 ; 
            RECT 11.375 15.905 11.585 16.285 ; 
            RECT 11.4 12.305 11.56 16.285 ; 
            RECT 11.485 3.555 11.695 3.935 ; 
            RECT 11.51 3.555 11.67 5.535 ; 
            RECT 11.655 16.665 11.815 17.29 ; 
            RECT 11.8 5.96 13.42 6.17 ; 
            RECT 11.885 15.905 12.095 16.285 ; 
            RECT 11.91 12.305 12.07 16.285 ; 
            RECT 11.995 5.175 12.205 5.555 ; 
            RECT 12.02 3.575 12.18 5.555 ; 
            RECT 12.2 11.67 13.82 11.88 ; 
            RECT 12.395 12.285 12.605 12.665 ; 
            RECT 12.42 12.285 12.58 16.265 ; 
            RECT 12.505 3.555 12.715 3.935 ; 
            RECT 12.53 3.555 12.69 5.535 ; 
            RECT 12.905 15.905 13.115 16.285 ; 
            RECT 12.93 12.305 13.09 16.285 ; 
            RECT 13.015 5.175 13.225 5.555 ; 
            RECT 13.04 3.575 13.2 5.555 ; 
            RECT 13.415 12.285 13.625 12.665 ; 
            RECT 13.44 12.285 13.6 16.265 ; 
            RECT 13.525 3.555 13.735 3.935 ; 
            RECT 13.55 3.555 13.71 5.535 ; 
            RECT 13.805 2.55 13.965 3.175 ; 
            RECT 13.925 15.905 14.135 16.285 ; 
            RECT 13.95 12.305 14.11 16.285 ; 
            RECT 14.035 3.555 14.245 3.935 ; 
            RECT 14.06 3.555 14.22 5.535 ; 
            RECT 14.185 20.36 14.505 21.185 ; 
            RECT 14.185 22.965 14.505 23.79 ; 
            RECT 14.185 25.01 14.505 25.835 ; 
            RECT 14.185 27.615 14.505 28.44 ; 
            RECT 14.205 16.665 14.365 17.29 ; 
            RECT 14.435 15.905 14.645 16.285 ; 
            RECT 14.46 12.305 14.62 16.285 ; 
            RECT 15.56 15.905 15.77 16.285 ; 
            RECT 15.585 14.305 15.745 16.285 ; 
            RECT 15.67 3.555 15.88 3.935 ; 
            RECT 15.695 3.555 15.855 5.535 ; 
            RECT 15.84 16.665 16 17.29 ; 
            RECT 15.95 2.55 16.11 3.175 ; 
            RECT 16.07 15.905 16.28 16.285 ; 
            RECT 16.095 14.305 16.255 16.285 ; 
            RECT 16.18 3.555 16.39 3.935 ; 
            RECT 16.205 3.555 16.365 5.535 ; 
            RECT 16.385 13.67 18.005 13.88 ; 
            RECT 16.495 5.96 17.095 6.17 ; 
            RECT 16.58 14.285 16.79 14.665 ; 
            RECT 16.605 14.285 16.765 16.265 ; 
            RECT 16.69 5.175 16.9 5.555 ; 
            RECT 16.715 3.575 16.875 5.555 ; 
            RECT 17.09 15.905 17.3 16.285 ; 
            RECT 17.115 14.305 17.275 16.285 ; 
            RECT 17.2 3.555 17.41 3.935 ; 
            RECT 17.225 3.555 17.385 5.535 ; 
            RECT 17.48 2.55 17.64 3.175 ; 
            RECT 17.6 14.285 17.81 14.665 ; 
            RECT 17.625 14.285 17.785 16.265 ; 
            RECT 17.71 3.555 17.92 3.935 ; 
            RECT 17.735 3.555 17.895 5.535 ; 
            RECT 18.11 15.905 18.32 16.285 ; 
            RECT 18.135 14.305 18.295 16.285 ; 
            RECT 18.39 16.665 18.55 17.29 ; 
            RECT 18.62 15.905 18.83 16.285 ; 
            RECT 18.645 14.305 18.805 16.285 ; 
            RECT 19.345 3.555 19.555 3.935 ; 
            RECT 19.37 3.555 19.53 5.535 ; 
            RECT 19.625 2.55 19.785 3.175 ; 
            RECT 19.855 3.555 20.065 3.935 ; 
            RECT 19.88 3.555 20.04 5.535 ; 
            RECT 20.17 2.94 23.83 3.15 ; 
            RECT 20.365 4.365 20.575 4.745 ; 
            RECT 20.39 3.575 20.55 5.535 ; 
            RECT 20.68 5.96 23.32 6.17 ; 
            RECT 20.765 15.905 20.975 16.285 ; 
            RECT 20.79 14.305 20.95 16.285 ; 
            RECT 20.875 5.175 21.085 5.555 ; 
            RECT 20.9 3.575 21.06 5.555 ; 
            RECT 21.045 16.665 21.205 17.29 ; 
            RECT 21.275 15.905 21.485 16.285 ; 
            RECT 21.3 14.305 21.46 16.285 ; 
            RECT 21.385 4.365 21.595 4.745 ; 
            RECT 21.41 3.575 21.57 5.535 ; 
            RECT 21.59 13.67 23.21 13.88 ; 
            RECT 21.785 14.285 21.995 14.665 ; 
            RECT 21.81 14.285 21.97 16.265 ; 
            RECT 21.895 3.555 22.105 3.935 ; 
            RECT 21.92 3.555 22.08 5.535 ; 
            RECT 22.295 15.905 22.505 16.285 ; 
            RECT 22.32 14.305 22.48 16.285 ; 
            RECT 22.405 4.365 22.615 4.745 ; 
            RECT 22.43 3.575 22.59 5.535 ; 
            RECT 22.805 14.285 23.015 14.665 ; 
            RECT 22.83 14.285 22.99 16.265 ; 
            RECT 22.915 5.175 23.125 5.555 ; 
            RECT 22.94 3.575 23.1 5.555 ; 
            RECT 23.315 15.905 23.525 16.285 ; 
            RECT 23.34 14.305 23.5 16.285 ; 
            RECT 23.425 4.365 23.635 4.745 ; 
            RECT 23.45 3.575 23.61 5.535 ; 
            RECT 23.595 16.665 23.755 17.29 ; 
            RECT 23.825 15.905 24.035 16.285 ; 
            RECT 23.85 14.305 24.01 16.285 ; 
            RECT 23.935 3.555 24.145 3.935 ; 
            RECT 23.96 3.555 24.12 5.535 ; 
            RECT 24.215 2.55 24.375 3.175 ; 
            RECT 24.445 3.555 24.655 3.935 ; 
            RECT 24.47 3.555 24.63 5.535 ; 
            RECT 25.97 16.08 26.18 16.46 ; 
            RECT 25.975 21.025 26.275 21.325 ; 
            RECT 25.975 21.925 26.275 22.225 ; 
            RECT 25.975 22.825 26.275 23.125 ; 
            RECT 25.975 25.675 26.275 25.975 ; 
            RECT 25.975 26.575 26.275 26.875 ; 
            RECT 25.975 27.475 26.275 27.775 ; 
            RECT 25.995 15.2 26.155 16.46 ; 
            RECT 26.08 3.38 26.29 3.76 ; 
            RECT 26.105 3.38 26.265 4.095 ; 
            RECT 26.25 16.665 26.41 17.29 ; 
            RECT 26.36 2.55 26.52 3.175 ; 
            RECT 26.48 16.08 26.69 16.46 ; 
            RECT 26.505 15.2 26.665 16.46 ; 
            RECT 26.59 3.38 26.8 3.76 ; 
            RECT 26.615 3.38 26.775 4.095 ; 
            RECT 26.735 4.58 27.165 4.79 ; 
            RECT 26.795 14.46 27.395 14.67 ; 
            RECT 26.82 20.1 27.08 24.05 ; 
            RECT 26.82 24.75 27.08 28.7 ; 
            RECT 26.99 15.49 27.2 15.87 ; 
            RECT 27.015 15.2 27.175 16.16 ; 
            RECT 27.1 3.97 27.31 4.35 ; 
            RECT 27.125 3.635 27.285 4.35 ; 
            RECT 27.38 2.55 27.54 3.175 ; 
            RECT 27.5 16.08 27.71 16.46 ; 
            RECT 27.525 15.2 27.685 16.46 ; 
            RECT 27.61 3.97 27.82 4.35 ; 
            RECT 27.635 3.635 27.795 4.35 ; 
            RECT 27.645 16.69 28.075 16.9 ; 
            RECT 28.01 14.9 28.22 15.28 ; 
            RECT 28.035 14.9 28.195 16.16 ; 
            RECT 28.1 2.71 28.36 6.405 ; 
            RECT 28.29 16.665 28.45 17.29 ; 
            RECT 28.52 14.9 28.73 15.28 ; 
            RECT 28.545 14.9 28.705 16.16 ; 
            RECT 29.01 11.435 29.27 17.13 ; 
        LAYER Metal2 ;
            RECT 1.07 21.93 2.71 22.22 ; 
            RECT 1.07 26.58 2.71 26.87 ; 
            RECT 1.185 2.48 1.915 2.68 ; 
            RECT 1.4 2.48 1.7 2.68 ; 
            RECT 1.5 3.555 3.92 3.935 ; 
            RECT 1.5 4.175 3.92 4.555 ; 
            RECT 1.585 17.16 2.315 17.36 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 26.58 1.84 26.87 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 1.8 17.16 2.1 17.36 ; 
            RECT 1.9 14.285 4.32 14.665 ; 
            RECT 1.9 15.905 4.32 16.285 ; 
            RECT 2.05 4.175 2.35 4.555 ; 
            RECT 2.345 4.965 3.075 5.165 ; 
            RECT 2.41 21.93 2.71 22.22 ; 
            RECT 2.56 3.555 2.86 3.935 ; 
            RECT 2.56 4.965 2.86 5.165 ; 
            RECT 2.745 13.675 3.475 13.875 ; 
            RECT 2.96 15.905 3.26 16.285 ; 
            RECT 3.095 13.675 3.395 13.875 ; 
            RECT 3.65 14.285 3.95 14.665 ; 
            RECT 4.665 3.555 10.145 3.935 ; 
            RECT 4.665 4.365 10.145 4.745 ; 
            RECT 4.665 5.175 10.145 5.555 ; 
            RECT 5.065 12.285 10.545 12.665 ; 
            RECT 5.065 14.095 10.545 14.475 ; 
            RECT 5.065 15.905 10.545 16.285 ; 
            RECT 6.715 5.175 7.015 5.555 ; 
            RECT 6.715 12.285 7.015 12.665 ; 
            RECT 7.04 2.945 7.77 3.145 ; 
            RECT 7.04 2.945 8.37 3.145 ; 
            RECT 7.04 5.965 7.77 6.165 ; 
            RECT 7.115 15.905 7.415 16.285 ; 
            RECT 7.255 3.555 7.555 3.935 ; 
            RECT 7.255 5.965 7.555 6.165 ; 
            RECT 7.44 11.675 8.17 11.875 ; 
            RECT 7.44 11.675 9.07 11.875 ; 
            RECT 7.44 16.695 8.17 16.895 ; 
            RECT 7.655 16.695 7.955 16.895 ; 
            RECT 8.02 2.945 8.32 3.145 ; 
            RECT 8.72 11.675 9.02 11.875 ; 
            RECT 10.89 3.555 14.33 3.935 ; 
            RECT 10.89 5.175 14.33 5.555 ; 
            RECT 11.29 12.285 14.73 12.665 ; 
            RECT 11.29 15.905 14.73 16.285 ; 
            RECT 11.94 3.555 12.24 3.935 ; 
            RECT 11.94 12.285 12.24 12.665 ; 
            RECT 12.245 5.965 12.975 6.165 ; 
            RECT 12.46 5.965 12.76 6.165 ; 
            RECT 12.645 11.675 13.375 11.875 ; 
            RECT 12.995 11.675 13.295 11.875 ; 
            RECT 13.04 5.175 13.34 5.555 ; 
            RECT 13.64 15.905 13.94 16.285 ; 
            RECT 15.475 14.285 18.915 14.665 ; 
            RECT 15.475 15.905 18.915 16.285 ; 
            RECT 15.585 3.555 18.005 3.935 ; 
            RECT 15.585 5.175 18.005 5.555 ; 
            RECT 16.135 5.175 16.435 5.555 ; 
            RECT 16.43 5.965 17.16 6.165 ; 
            RECT 16.645 3.555 16.945 3.935 ; 
            RECT 16.645 5.965 16.945 6.165 ; 
            RECT 16.83 13.675 17.56 13.875 ; 
            RECT 17.045 15.905 17.345 16.285 ; 
            RECT 17.18 13.675 17.48 13.875 ; 
            RECT 17.725 14.285 18.025 14.665 ; 
            RECT 19.26 3.555 24.74 3.935 ; 
            RECT 19.26 4.365 24.74 4.745 ; 
            RECT 19.26 5.175 24.74 5.555 ; 
            RECT 20.68 14.285 24.12 14.665 ; 
            RECT 20.68 15.905 24.12 16.285 ; 
            RECT 21.31 5.175 21.61 5.555 ; 
            RECT 21.635 2.945 22.365 3.145 ; 
            RECT 21.635 2.945 22.965 3.145 ; 
            RECT 21.635 5.965 22.365 6.165 ; 
            RECT 21.83 14.285 22.13 14.665 ; 
            RECT 21.85 3.555 22.15 3.935 ; 
            RECT 21.85 5.965 22.15 6.165 ; 
            RECT 22.035 13.675 22.765 13.875 ; 
            RECT 22.25 15.905 22.55 16.285 ; 
            RECT 22.385 13.675 22.685 13.875 ; 
            RECT 22.615 2.945 22.915 3.145 ; 
            RECT 25.885 14.9 28.815 15.28 ; 
            RECT 25.885 14.9 29.115 15.28 ; 
            RECT 25.885 15.49 28.815 15.87 ; 
            RECT 25.885 16.08 28.815 16.46 ; 
            RECT 25.98 21.93 27.62 22.22 ; 
            RECT 25.98 26.58 27.62 26.87 ; 
            RECT 25.995 3.38 27.905 3.76 ; 
            RECT 25.995 3.97 27.905 4.35 ; 
            RECT 26.245 3.97 26.545 4.35 ; 
            RECT 26.585 4.585 27.315 4.785 ; 
            RECT 26.73 14.465 27.46 14.665 ; 
            RECT 26.73 14.465 27.76 14.665 ; 
            RECT 26.8 3.38 27.1 3.76 ; 
            RECT 26.8 4.585 27.1 4.785 ; 
            RECT 26.835 15.49 27.135 15.87 ; 
            RECT 27.2 16.08 27.5 16.46 ; 
            RECT 27.32 21.93 40.625 22.22 ; 
            RECT 27.32 26.58 40.625 26.87 ; 
            RECT 27.41 14.465 27.71 14.665 ; 
            RECT 27.495 16.695 28.225 16.895 ; 
            RECT 27.495 16.695 28.525 16.895 ; 
            RECT 28.175 16.695 28.475 16.895 ; 
            RECT 28.765 14.9 29.065 15.28 ; 
            RECT 40.325 21.93 40.625 22.22 ; 
            RECT 40.325 26.58 40.625 26.87 ; 
        LAYER Metal3 ;
            RECT 1.4 0.6 1.7 1.8 ; 
            RECT 1.4 0.6 1.7 2.68 ; 
            RECT 1.4 2.48 1.7 2.68 ; 
            RECT 1.57 26.51 1.91 26.94 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 1.8 17.16 2.1 17.36 ; 
            RECT 1.8 17.16 2.1 19.45 ; 
            RECT 1.8 18.25 2.1 19.45 ; 
            RECT 2.05 4.175 2.35 4.555 ; 
            RECT 2.05 4.175 2.35 7.765 ; 
            RECT 2.05 7.465 2.35 7.765 ; 
            RECT 2.41 18.25 2.71 19.45 ; 
            RECT 2.41 18.25 2.71 22.22 ; 
            RECT 2.41 21.93 2.71 22.22 ; 
            RECT 2.56 0.6 2.86 1.8 ; 
            RECT 2.56 0.6 2.86 3.935 ; 
            RECT 2.56 3.555 2.86 3.935 ; 
            RECT 2.56 4.965 2.86 5.165 ; 
            RECT 2.56 4.965 2.86 8.365 ; 
            RECT 2.56 8.065 2.86 8.365 ; 
            RECT 2.96 15.905 3.26 16.285 ; 
            RECT 2.96 15.905 3.26 19.45 ; 
            RECT 2.96 18.25 3.26 19.45 ; 
            RECT 3.095 8.065 3.395 8.365 ; 
            RECT 3.095 8.065 3.395 13.875 ; 
            RECT 3.095 13.675 3.395 13.875 ; 
            RECT 3.65 7.465 3.95 7.765 ; 
            RECT 3.65 7.465 3.95 14.665 ; 
            RECT 3.65 14.285 3.95 14.665 ; 
            RECT 4.195 2.65 4.495 2.95 ; 
            RECT 4.195 2.65 4.495 8.365 ; 
            RECT 4.195 8.065 4.495 8.365 ; 
            RECT 6.715 5.175 7.015 5.555 ; 
            RECT 6.715 5.175 7.015 8.965 ; 
            RECT 6.715 8.665 7.015 8.965 ; 
            RECT 6.715 8.665 7.015 12.665 ; 
            RECT 6.715 12.285 7.015 12.665 ; 
            RECT 7.115 15.905 7.415 16.285 ; 
            RECT 7.115 15.905 7.415 19.45 ; 
            RECT 7.115 18.25 7.415 19.45 ; 
            RECT 7.255 0.6 7.555 1.8 ; 
            RECT 7.255 0.6 7.555 3.935 ; 
            RECT 7.255 3.555 7.555 3.935 ; 
            RECT 7.255 5.965 7.555 6.165 ; 
            RECT 7.255 5.965 7.555 7.765 ; 
            RECT 7.255 7.465 7.555 7.765 ; 
            RECT 7.655 9.865 7.955 10.165 ; 
            RECT 7.655 9.865 7.955 16.895 ; 
            RECT 7.655 16.695 7.955 16.895 ; 
            RECT 8.02 2.945 8.32 3.145 ; 
            RECT 8.02 2.945 8.32 9.565 ; 
            RECT 8.02 9.265 8.32 9.565 ; 
            RECT 8.72 7.465 9.02 7.765 ; 
            RECT 8.72 7.465 9.02 11.875 ; 
            RECT 8.72 11.675 9.02 11.875 ; 
            RECT 11.94 3.555 12.24 3.935 ; 
            RECT 11.94 3.555 12.24 8.365 ; 
            RECT 11.94 8.065 12.24 8.365 ; 
            RECT 11.94 8.665 12.24 8.965 ; 
            RECT 11.94 8.665 12.24 12.665 ; 
            RECT 11.94 12.285 12.24 12.665 ; 
            RECT 12.46 5.965 12.76 6.165 ; 
            RECT 12.46 5.965 12.76 10.165 ; 
            RECT 12.46 9.865 12.76 10.165 ; 
            RECT 12.995 9.265 13.295 9.565 ; 
            RECT 12.995 9.265 13.295 11.875 ; 
            RECT 12.995 11.675 13.295 11.875 ; 
            RECT 13.04 5.175 13.34 5.555 ; 
            RECT 13.04 5.175 13.34 8.965 ; 
            RECT 13.04 8.665 13.34 8.965 ; 
            RECT 13.64 8.065 13.94 8.365 ; 
            RECT 13.64 8.065 13.94 16.285 ; 
            RECT 13.64 15.905 13.94 16.285 ; 
            RECT 15.54 8.065 15.84 8.365 ; 
            RECT 15.54 8.065 15.84 17.4 ; 
            RECT 15.54 17.1 15.84 17.4 ; 
            RECT 16.135 5.175 16.435 5.555 ; 
            RECT 16.135 5.175 16.435 9.565 ; 
            RECT 16.135 9.265 16.435 9.565 ; 
            RECT 16.645 0.6 16.945 1.8 ; 
            RECT 16.645 0.6 16.945 3.935 ; 
            RECT 16.645 3.555 16.945 3.935 ; 
            RECT 16.645 5.965 16.945 6.165 ; 
            RECT 16.645 5.965 16.945 10.165 ; 
            RECT 16.645 9.865 16.945 10.165 ; 
            RECT 17.045 15.905 17.345 16.285 ; 
            RECT 17.045 15.905 17.345 19.45 ; 
            RECT 17.045 18.25 17.345 19.45 ; 
            RECT 17.18 9.865 17.48 10.165 ; 
            RECT 17.18 9.865 17.48 13.875 ; 
            RECT 17.18 13.675 17.48 13.875 ; 
            RECT 17.725 9.265 18.025 9.565 ; 
            RECT 17.725 9.265 18.025 14.665 ; 
            RECT 17.725 14.285 18.025 14.665 ; 
            RECT 21.31 5.175 21.61 5.555 ; 
            RECT 21.31 5.175 21.61 10.165 ; 
            RECT 21.31 9.865 21.61 10.165 ; 
            RECT 21.83 9.865 22.13 10.165 ; 
            RECT 21.83 9.865 22.13 14.665 ; 
            RECT 21.83 14.285 22.13 14.665 ; 
            RECT 21.85 0.6 22.15 1.8 ; 
            RECT 21.85 0.6 22.15 3.935 ; 
            RECT 21.85 3.555 22.15 3.935 ; 
            RECT 21.85 5.965 22.15 6.165 ; 
            RECT 21.85 5.965 22.15 8.365 ; 
            RECT 21.85 8.065 22.15 8.365 ; 
            RECT 22.25 15.905 22.55 16.285 ; 
            RECT 22.25 15.905 22.55 19.45 ; 
            RECT 22.25 18.25 22.55 19.45 ; 
            RECT 22.385 8.065 22.685 8.365 ; 
            RECT 22.385 8.065 22.685 13.875 ; 
            RECT 22.385 13.675 22.685 13.875 ; 
            RECT 22.615 2.945 22.915 3.145 ; 
            RECT 22.615 2.945 22.915 7.765 ; 
            RECT 22.615 7.465 22.915 7.765 ; 
            RECT 23.885 3.35 24.185 3.65 ; 
            RECT 23.885 3.35 24.185 8.365 ; 
            RECT 23.885 8.065 24.185 8.365 ; 
            RECT 26.245 3.97 26.545 4.35 ; 
            RECT 26.245 3.97 26.545 7.765 ; 
            RECT 26.245 7.465 26.545 7.765 ; 
            RECT 26.8 0.6 27.1 1.8 ; 
            RECT 26.8 0.6 27.1 3.76 ; 
            RECT 26.8 3.38 27.1 3.76 ; 
            RECT 26.8 4.585 27.1 4.785 ; 
            RECT 26.8 4.585 27.1 8.365 ; 
            RECT 26.8 8.065 27.1 8.365 ; 
            RECT 26.835 9.865 27.135 10.165 ; 
            RECT 26.835 9.865 27.135 15.87 ; 
            RECT 26.835 15.49 27.135 15.87 ; 
            RECT 27.2 16.08 27.5 16.46 ; 
            RECT 27.2 16.08 27.5 19.45 ; 
            RECT 27.2 18.25 27.5 19.45 ; 
            RECT 27.41 7.465 27.71 7.765 ; 
            RECT 27.41 7.465 27.71 14.665 ; 
            RECT 27.41 14.465 27.71 14.665 ; 
            RECT 28.175 8.065 28.475 8.365 ; 
            RECT 28.175 8.065 28.475 16.895 ; 
            RECT 28.175 16.695 28.475 16.895 ; 
            RECT 28.765 7.465 29.065 7.765 ; 
            RECT 28.765 7.465 29.065 15.28 ; 
            RECT 28.765 14.9 29.065 15.28 ; 
            RECT 29.335 4.05 29.635 4.35 ; 
            RECT 29.335 4.05 29.635 8.365 ; 
            RECT 29.335 8.065 29.635 8.365 ; 
            RECT 40.325 17.1 40.625 17.4 ; 
            RECT 40.325 17.1 40.625 26.87 ; 
            RECT 40.325 17.97 40.625 19.23 ; 
            RECT 40.325 21.93 40.625 22.22 ; 
            RECT 40.325 26.58 40.625 26.87 ; 
        LAYER Metal4 ;
            RECT 0 0.6 1.3 1.8 ; 
            RECT 0 2.65 4.495 2.95 ; 
            RECT 0 7.465 9.67 7.765 ; 
            RECT 0 18.25 1.3 19.45 ; 
            RECT 0.845 8.065 4.975 8.365 ; 
            RECT 1 0.6 29.53 1.8 ; 
            RECT 1 18.25 29.53 19.45 ; 
            RECT 1.4 0.6 1.7 1.8 ; 
            RECT 1.57 26.51 1.91 26.94 ; 
            RECT 1.64 0.6 1.84 1.8 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 1.8 18.25 2.1 19.45 ; 
            RECT 2.05 7.465 2.35 7.765 ; 
            RECT 2.41 18.25 2.71 19.45 ; 
            RECT 2.56 0.6 2.86 1.8 ; 
            RECT 2.56 8.065 2.86 8.365 ; 
            RECT 2.96 18.25 3.26 19.45 ; 
            RECT 3.095 8.065 3.395 8.365 ; 
            RECT 3.165 8.665 16.23 8.965 ; 
            RECT 3.65 7.465 3.95 7.765 ; 
            RECT 4.195 2.65 4.495 2.95 ; 
            RECT 4.195 8.065 4.495 8.365 ; 
            RECT 5.54 9.265 20.415 9.565 ; 
            RECT 5.94 9.865 30.315 10.165 ; 
            RECT 6.715 8.665 7.015 8.965 ; 
            RECT 7.115 18.25 7.415 19.45 ; 
            RECT 7.255 0.6 7.555 1.8 ; 
            RECT 7.255 7.465 7.555 7.765 ; 
            RECT 7.655 9.865 7.955 10.165 ; 
            RECT 8.02 9.265 8.32 9.565 ; 
            RECT 8.72 7.465 9.02 7.765 ; 
            RECT 9.39 8.065 16.23 8.365 ; 
            RECT 11.94 8.065 12.24 8.365 ; 
            RECT 11.94 8.665 12.24 8.965 ; 
            RECT 12.46 9.865 12.76 10.165 ; 
            RECT 12.995 9.265 13.295 9.565 ; 
            RECT 13.04 8.665 13.34 8.965 ; 
            RECT 13.64 8.065 13.94 8.365 ; 
            RECT 15.54 8.065 15.84 8.365 ; 
            RECT 15.54 17.1 15.84 17.4 ; 
            RECT 15.815 8.665 41.105 8.965 ; 
            RECT 16.135 9.265 16.435 9.565 ; 
            RECT 16.645 0.6 16.945 1.8 ; 
            RECT 16.645 9.865 16.945 10.165 ; 
            RECT 17.045 18.25 17.345 19.45 ; 
            RECT 17.18 9.865 17.48 10.165 ; 
            RECT 17.725 9.265 18.025 9.565 ; 
            RECT 20.135 7.465 30.315 7.765 ; 
            RECT 20.135 8.065 24.265 8.365 ; 
            RECT 21.31 9.865 21.61 10.165 ; 
            RECT 21.83 9.865 22.13 10.165 ; 
            RECT 21.85 0.6 22.15 1.8 ; 
            RECT 21.85 8.065 22.15 8.365 ; 
            RECT 22.25 18.25 22.55 19.45 ; 
            RECT 22.385 8.065 22.685 8.365 ; 
            RECT 22.615 7.465 22.915 7.765 ; 
            RECT 23.885 3.35 24.185 3.65 ; 
            RECT 23.885 3.35 41.105 3.65 ; 
            RECT 23.885 8.065 24.185 8.365 ; 
            RECT 25.085 8.065 29.725 8.365 ; 
            RECT 26.245 7.465 26.545 7.765 ; 
            RECT 26.8 0.6 27.1 1.8 ; 
            RECT 26.8 8.065 27.1 8.365 ; 
            RECT 26.835 9.865 27.135 10.165 ; 
            RECT 27.2 18.25 27.5 19.45 ; 
            RECT 27.41 7.465 27.71 7.765 ; 
            RECT 28.175 8.065 28.475 8.365 ; 
            RECT 28.765 7.465 29.065 7.765 ; 
            RECT 29.335 4.05 29.635 4.35 ; 
            RECT 29.335 4.05 41.105 4.35 ; 
            RECT 29.335 8.065 29.635 8.365 ; 
            RECT 40.325 17.1 40.625 17.4 ; 
            RECT 40.325 17.97 40.625 19.23 ; 
        LAYER Metal5 ;
            RECT 1.64 0 39.245 37.2 ; 
            RECT 1.64 0.6 1.84 1.8 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 26.58 1.84 26.87 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 40.325 17.97 40.625 19.23 ; 
        LAYER TopMetal1 ;
            RECT 2.585 0.54 38.705 36.66 ; 
            RECT 38.7 17.78 41.105 19.42 ; 
            RECT 40.325 17.97 40.625 19.23 ; 
    END 
END pg_buffer 
END LIBRARY 

